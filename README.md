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
| IIN | input | analog | sensed current sunk by the IP, 0 to 5 uA (RANGE low) or 0 to 50 uA (RANGE high); held at about 2.7 V (2.69 V ff_hot to 2.85 V ss_cold) by a regulated common gate; clamped to VDDA by a p-diode; source capacitance 0.1 to 10 pF |
| IREF | input | analog | 5 uA drawn out of the pin; sets the DAC and every bias |
| VCM | input | analog | summing-node bias, 1.30 V; decoupled on chip (10 pF), takes the dumped DAC current |
| CLK | input | VDDA logic | 2 MHz; the rising edge samples V2 |
| RSTN | input | VDDA logic | low forces b = 0 and shorts C1 and C2; hold low through power-up and for 8 us after VDDA and IREF are valid |
| RANGE | input | VDDA logic, static | low 5 uA, high 50 uA full scale |
| BS | output | VDDD logic | 1 while the DAC feeds S1; changes about 40 ns after a rising CLK edge; sample it on the falling edge |

## Results

All figures below are from the schematic netlists (no layout is drawn yet), with
estimated junction areas and wire loads. "signoff run" is the whole
`signoff run signoff/urbsigma.toml` at tt, ss_cold and ff_hot, made before the
range mirror got its input stage; rows that name a bench and its corners were run
with the current range mirror. Worst values over the corners and both ranges are
given.

| Figure | Limit | Result | Run |
|---|---|---|---|
| DC error at 0.37 FS, typical | 1 %FS | 0.27 %FS (5 uA) | `dc`, tt |
| DC error at 0.37 FS, every corner | 2 %FS | 0.39 %FS (ss_cold, 50 uA) | `dc` at each corner |
| Start-up at zero input from the wrong state | 2 %FS | 0.032 %FS (ff_hot) | `dc` at level 0, each corner |
| VDDA current, typical | 0.3 mA | 0.222 mA | `dc`, tt |
| OTA1 DC gain | 60 dB | 63.4 dB (ff_hot) | signoff run, `ota1` |
| First integrator phase margin | 55 deg | 63.6 deg (ff_hot) | signoff run, `ota1` |
| Second integrator phase margin | 55 deg | 66.1 deg (ff_hot) | signoff run, `ota2` |
| Input Wilson phase margin, 5 uA range, 0.1 to 10 pF source | 55 deg | 64.9 deg (ff_hot) | `loops` at each corner |
| Input Wilson phase margin, 50 uA range | 55 deg | 81.1 deg (ss_cold) | `loops` at each corner |
| DAC Wilson phase margin | 55 deg | 57.9 deg (tt) | `loops` at each corner |
| Wilson output change over +-50 mV, 5 uA / 50 uA / DAC | 0.3 % | 0.0016 / 0.0020 / 0.0040 % (ss_cold) | `mirrors` at each corner |
| Range ratio error, 3 sigma of 30 samples, untrimmed | +-2 % | 1.22 % (tt), 1.52 % (ss_cold), 0.99 % (ff_hot) | `mirrors --samples 30` at each corner |
| Gain drift, -40 to 125 C (stretch) | 0.3 % | 0.038 % (ff_hot) | `mirrors` at each corner |
| SNDR, model, both ranges | 72 dB | not built yet | |
| Model against transistors | 1 %FS | not built yet | |
| Decimator bench, reset and flow | 0 | not built yet | |

Other recorded runs, outside the rows:

| Figure | Result | Run |
|---|---|---|
| In-band output current noise at midscale, 5 uA range (estimate from .noise) | 151 pA rms (mirror 126, DAC 83, input stage 2.3) | `make noise`, tt |
| Range mirror HD2 and HD3, 2 kHz at -6 dBFS, 0.1 and 10 pF source, both ranges | -88.2 dBc and -96.0 dBc at worst (ff_hot, 5 uA, 10 pF) | `make tone` |
| Input stage loop phase margin, 0.1 to 10 pF, both ranges | 67.3 deg (ff_hot) | `make loops` |
| Loop delay tr, CLK to b | 39.2 ns (tt), 44.5 (ss_cold), 35.6 (ff_hot) | `make edges` |
| Input-dependent DAC edge spread, V2 - VCM from 1 to 300 mV | 10 ps (tt) | `make edges` |
| DAC1 charge lost per pulse | 0.60 fC (tt); 0.43 (ss_cold) and 0.69 (ff_hot) with the earlier 16 pF DAC loop capacitor | `make dacq` |
| Overload, 2 FS for 20 us: IIN peak above VDDA, error after settling | 0.73 V, 0.013 %FS (tt); 0.89 V, 0.34 %FS (ss_cold) | `make overload`, and the same bench at ss_cold |
| S1 window at ss_cold, full scale | 1.07 to 1.58 V | `make mirrors` |

The bitstream mean follows the input over the range (`signoff sim signoff/urbsigma.toml dc
--corner tt --at level=...`, 64-clock weighted window, first-cut range mirror):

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

In the dc runs at tt, S1 stays within 13 mV of VCM (the peak at the DAC edges). With
the first-cut mirror V1 stayed between 0.89 and 1.51 V at 0.37 FS. The input stage
now passes the input from about 7 us after the supply ramp, before the DAC has
settled, so the loop overloads after the RSTN release at 6 us and V1 still spans
0.75 to 2.04 V in the window. Above 0.7 FS V2 reaches its rails, so the usable input
range is to be set with the model.

The 0.8 V aim for the IIN peak in overload is missed at ss_cold (VDDA + 0.89 V with
the clamp now on the IIN pin) and stays open. The
model, the decimator and two of the four planted faults are not built yet, and the
drawn unit array is not yet placed in the mirror array; `signoff/pending` lists them.

## Unit array layout

The matched units of the range mirror and the DAC are drawn as one cell,
`unit_array`, in a common-centroid pattern (doc/unit_array.png, and the design
notes). `signoff run signoff/unit_array.toml` signs it off on its own, with the
Wilson output row on the extracted netlist at every corner.

| Figure | Limit | Result |
|---|---|---|
| DRC (Magic and KLayout), LVS | clean, match | no violation; 66 devices and 20 ports match |
| Cell size | | 293.8 um x 177.5 um, 52 163 um^2 |
| Wilson output change over +-50 mV, output against low-range unit at 2.5 uA, extracted | 0.3 % | 0.00081 % (ss_cold) |
| Centroid spread of the output, low-range and mean input units | 0.5 um | 0 um |
| Layout fault (output unit's halves at the row end) | caught | caught by `make centroid` |

## Run times

Measured on this 8-core machine. One `dc` run (one corner, one range) takes 35 s of
wall time on one core, and one `tone` run (one corner, four cases) about 8 s. The whole CI run (`.ci/run` on a clean clone: the Tcl tests, then `signoff run`)
took 2 min 40 s of wall time, against an aim of 30 minutes.

## Tools

The sign-off command `signoff` is a tool the project needs. It is installed on the
build machines and is not part of this repository. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the pending list, `signoff/pending`, which CI prints. ngspice, Magic, tclsh and make are
the other tools used, and KLayout's Python module draws the layout picture.

| Command | What it does |
|---|---|
| `make sim` | the whole modulator at typical with a DC input of 0.37 FS, both ranges; prints the bitstream mean and its error |
| `make test` | the Tcl tests, the centroid check, then `signoff run` on signoff/urbsigma.toml and signoff/unit_array.toml |
| `make overload` | 2 FS for 20 us, then 0.37 FS (5 uA range, tt) |
| `make edges`, `make noise`, `make loops`, `make mirrors`, `make dacq` | one bench at tt, ss_cold and ff_hot |
| `make layout` | draws the unit array in Magic into build/layout (about 0.5 s) |
| `make centroid` | the layout, then the common-centroid check of its placement |
| `make picture` | the layout, then doc/unit_array.png through KLayout |

`.ci/run` installs what it needs and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; `range_mirror.spice` is typed out by `tools/gen_range_mirror.tcl` |
| bench/ | ngspice testbenches |
| layout/ | the Magic script of the unit array and its picture script |
| tools/ | measurement scripts in Tcl, the netlist generator and the centroid check |
| tests/ | Tcl tests (`tests/run.tcl`), their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
