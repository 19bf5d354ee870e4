# urbsigma

urbsigma is a current-input, second-order, 1-bit continuous-time delta-sigma
modulator for SKY130. It reads the load current of a power-management chip in two
full-scale ranges (5 uA and 50 uA, set by a static RANGE pin) and delivers a
bitstream at 2 MHz for a sinc3 decimator on 1.8 V logic. The analog runs on
g5v0d10v5 devices from 3.0 to 3.6 V, over -40 to 125 C.

The accuracy is set by 4-transistor Wilson mirrors built from identical unit cells.
The input mirror divides the 50 uA range by ten input units against one output
unit, so the loop always sees a 5 uA full scale, and the 1-bit DAC is a Wilson of
the same kind referred to IREF. The bitstream mean is IIN / (k IREF), with k = 1 or
10.

```
 IIN ──► range mirror ──► S1 ── integrator 1 ── V1 ── R2 ──► S2 ── integrator 2 ── V2 ──► StrongARM ─► SR latch ─► retiming latch ─┬─► level shifter ─► BS
 RANGE ─┘ (Wilson, 10 or 1 : 1)  ▲   (OTA1, C1)                   ▲    (OTA2, C2)                CLK ┘            CLK + tr ┘        │
 IREF ──► DAC (P Wilson) ────────┘ b = 1 into S1, else VCM         └── DAC2 0.4 uA, b = 0 into S2, else VCM ◄── b, bb ────────────────┘
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.6 to 1.95 V | level-shifter output supply |
| VSS | ground | | common ground |
| IIN | input | analog | sensed current sunk by the IP, 0 to 5 uA (RANGE low) or 0 to 50 uA (RANGE high); sits near 2.0 V; clamped to VDDA by a p-diode; source capacitance 0.1 to 10 pF |
| IREF | input | analog | 5 uA drawn out of the pin; sets the DAC and every bias; sits at 0.45 V (ss_cold), 1.06 V (tt) and 1.77 V (ff_hot); a kit nfet sink of W=4 L=8 holds its current there within 0.5 % |
| VCM | input | analog | summing-node bias, 1.30 V; decoupled on chip (10 pF), takes the dumped DAC current |
| CLK | input | VDDA logic | 2 MHz; the rising edge samples V2 |
| RSTN | input | VDDA logic | low forces b = 0 and shorts C1 and C2; hold low through power-up and for 8 us after VDDA and IREF are valid |
| RANGE | input | VDDA logic, static | low 5 uA, high 50 uA full scale |
| BS | output | VDDD logic | 1 while the DAC feeds S1; changes about 40 ns after a rising CLK edge; sample it on the falling edge |

## Results

All figures below are from the schematic netlists (no layout is drawn yet), with
estimated junction areas and wire loads. "signoff run" is the whole
`signoff run signoff/urbsigma.toml` at tt, ss_cold and ff_hot. Worst values over
the corners and both ranges are given.

| Figure | Limit | Result | Run |
|---|---|---|---|
| DC error at 0.37 FS, typical | 1 %FS | 0.049 %FS (50 uA) | signoff run, `dc` |
| DC error at 0.37 FS, every corner | 2 %FS | 0.095 %FS (ff_hot, 50 uA) | signoff run, `dc` |
| Start-up at zero input from the wrong state | 2 %FS | 0.007 %FS | signoff run, `dc` at level 0 |
| VDDA current, typical | 0.3 mA | 0.221 mA | signoff run, `dc` |
| OTA1 DC gain | 60 dB | 63.4 dB (ff_hot) | signoff run, `ota1` |
| First integrator phase margin | 55 deg | 63.6 deg (ff_hot) | signoff run, `ota1` |
| Second integrator phase margin | 55 deg | 66.1 deg (ff_hot) | signoff run, `ota2` |
| Input Wilson phase margin, 5 uA range, 0.1 to 10 pF source | 55 deg | 57.8 deg | `loops` at each corner |
| Input Wilson phase margin, 50 uA range | 55 deg | 63.9 deg (ff_hot) | `loops` at each corner |
| DAC Wilson phase margin | 55 deg | 57.9 deg (ss_cold) | signoff run, `loops` |
| Wilson output change over +-50 mV, 5 uA / 50 uA / DAC | 0.3 % | 0.0011 / 0.0011 / 0.0026 % | signoff run, `mirrors` |
| Range ratio error, 3 sigma of 30 samples at each corner, untrimmed | +-2 % | 1.61 % (ff_hot) | signoff run, `mirrors` |
| Gain drift, -40 to 125 C (stretch) | 0.3 % | 0.296 % (ss_cold) | signoff run, `mirrors` |
| SNDR, model, both ranges | 72 dB | not built yet | |
| Model against transistors | 1 %FS | not built yet | |
| Decimator bench, reset and flow | 0 | not built yet | |

Other recorded runs, outside the rows:

| Figure | Result | Run |
|---|---|---|
| In-band output current noise at midscale, 5 uA range (estimate from .noise) | 151 pA rms (mirror 126, DAC 83) | `make noise`, tt |
| Loop delay tr, CLK to b | 39.2 ns (tt), 44.5 (ss_cold), 35.6 (ff_hot) | `make edges` |
| Input-dependent DAC edge spread, V2 - VCM from 1 to 300 mV | 10 ps (tt) | `make edges` |
| DAC1 charge lost per pulse | 0.63 fC (0101) and 0.58 fC (0011) at tt; ss_cold and ff_hot not repeated with the present DAC | `make dacq` |
| Overload, 2 FS for 20 us: IIN peak above VDDA, error after settling | 0.76 V, 0.20 %FS (tt); 0.90 V, 0.68 %FS (ss_cold); not repeated since the release moved to 12 us | `make overload` |
| S1 window at ss_cold, full scale | 1.06 to 1.60 V | `make mirrors` |
| Wake-up after VDDA and IREF are valid (DAC1 to 0.1 %, bias lines to 1 mV, centring sink to 1 %) | 3.4 us (tt), 4.6 (ss_cold), 3.5 (ff_hot); 6.2 us at worst with a kit sink and a 1 us ramp | `make wakeup` |
| VDDA current peak during the wake-up | 0.85 mA (tt), 0.90 (ss_cold), 0.54 (ff_hot) | `make wakeup` |
| DC error at 0.37 FS, ss_cold, IREF from a kit nfet sink (4.24 uA at 0.47 V) | 0.041 / 0.032 %FS (5 uA / 50 uA) | `signoff sim signoff/urbsigma.toml dc --corner ss_cold --at sink=1` |

The bitstream mean follows the input over the range (`signoff sim signoff/urbsigma.toml dc
--corner tt --at level=...`, 64-clock weighted window):

| Level (FS) | Mean, 5 uA range | Mean, 50 uA range | Error, worst range (%FS) | V2 swing (V) |
|---|---|---|---|---|
| 0 | 0 | 0 | 0.007 | railed high, b = 0 |
| 0.1 | 0.104 | 0.102 | 0.80 | 1.05 to 3.34 |
| 0.25 | 0.246 | 0.248 | 0.10 | 1.10 to 1.75 |
| 0.37 | 0.366 | 0.369 | 0.05 | 1.08 to 1.64 |
| 0.6 | 0.595 | 0.597 | 0.17 | 0.96 to 1.58 |
| 0.7 | 0.694 | 0.698 | 0.03 | 0.92 to 1.50 |
| 0.75 | 0.744 | 0.749 | 0.10 | 0.85 to 1.50 |
| 0.8 | 0.794 | 0.797 | 0.06 | 0.94 to 1.49 |

In the dc runs at tt, S1 stays within 11 mV of VCM (the peak at the DAC edges), and
V1 stays between 0.87 and 1.50 V at 0.37 FS. At 0.75 FS the loop is in regulation
from its first clock after the release, at tt and at ss_cold (S1 within 8 mV and S2
within 17 mV of VCM, V2 from 0.85 to 1.50 V). At 0.1 FS in the 5 uA range, the first
two decisions after the release are b = 1, V1 falls to 0.7 V and V2 rails from
about 15 to 30 us, so the weighted window still holds part of that start. The DAC
and the biases are settled by then, so this is the loop's own start from reset.

The 0.8 V aim for the IIN peak in overload is missed at ss_cold and stays open. The
model, the decimator, the layout of the mirror array and three of the four planted
faults are not built yet; `signoff/pending` lists them.

## Run times

Measured on this 8-core machine. One `dc` run (one corner, one range) takes about
32 s of wall time on one core, and one `wakeup` run 13 s. The whole CI run (`.ci/run` on a clean clone: the Tcl tests, then `signoff run`)
took 2 min 40 s of wall time before the release moved to 12 us, against an aim of
30 minutes. With the later release, `signoff run -j 2` on two cores took 15 min 10 s
(rows 549 s, fault 362 s). The full-core CI time is not measured again.

## Tools

The sign-off command `signoff` is a tool the project needs. It is installed on the
build machines and is not part of this repository. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the pending list, `signoff/pending`, which CI prints. ngspice, tclsh and make are
the other tools used.

| Command | What it does |
|---|---|
| `make sim` | the whole modulator at typical with a DC input of 0.37 FS, both ranges; prints the bitstream mean and its error |
| `make test` | the Tcl measurement tests, then `signoff run signoff/urbsigma.toml` |
| `make overload` | 2 FS for 20 us, then 0.37 FS (5 uA range, tt) |
| `make edges`, `make noise`, `make loops`, `make mirrors`, `make dacq`, `make wakeup` | one bench at tt, ss_cold and ff_hot |

`.ci/run` installs what it needs and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; `range_mirror.spice` is typed out by `tools/gen_range_mirror.tcl` |
| bench/ | ngspice testbenches |
| tools/ | measurement scripts in Tcl and the netlist generator |
| tests/ | Tcl tests (`tests/run.tcl`), their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
