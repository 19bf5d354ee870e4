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
 IREF ──► DAC (P Wilson) ────────┘ b = 1 into S1, else VCM         └── DAC2 0.23 uA, b = 0 into S2, else VCM ◄── b, bb ────────────────┘
```

## Pins


| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.6 to 1.95 V | level-shifter output supply |
| VSS | ground | | common ground |
| IIN | input | analog | sensed current sunk by the IP, 0 to 5 uA (RANGE low) or 0 to 50 uA (RANGE high); held at about 2.7 V (2.69 V ff_hot to 2.85 V ss_cold) by a regulated common gate, so the source needs that much compliance; clamped to VDDA by a p-diode; source capacitance 0.1 to 10 pF. The stage conducts only once the pin has reached that voltage, and the input current alone charges the source capacitance to it, which takes the source capacitance times the pin voltage over IIN (by that arithmetic about 110 us for 10 pF at 0.05 FS in the 5 uA range); BS reads low until it has |
| IREF | input | analog | 5 uA drawn out of the pin; sets the DAC and every bias; sits at 0.45 V (ss_cold), 1.06 V (tt) and 1.77 V (ff_hot). The full scale is the pin current, so the error of the user's sink at the pin voltage against the reference current that it copies is a gain error of the reading: a kit nfet sink of W=4 L=8 with a fixed gate moves by less than 0.5 % between 0.47 and 0.55 V at ss_cold, but one mirrored from a matched diode does not hold its diode's current within 0.5 % at the ss_cold pin voltage. IREF's own in-band noise passes through the DAC to BS (noise row under Results) |
| VCM | input | analog | summing-node bias, 1.30 V; decoupled on chip (10 pF), takes the dumped DAC current |
| CLK | input | VDDA logic | 2 MHz; the rising edge samples V2 |
| RSTN | input | VDDA logic | low forces b = 0, shorts C1 and C2 and enables the DAC wake-up kick; hold low through power-up, for 8 us after VDDA and IREF are valid (wake-up 4.6 us at worst), and until the input current has charged the IIN source capacitance to the pin voltage (IIN row); asynchronous, and b stays 0 after the release until tr after the first rising CLK edge, so the first DAC pulse carries the first decision taken after the release |
| RANGE | input | VDDA logic, static | low 5 uA, high 50 uA full scale |
| BS | output | VDDD logic | 1 while the DAC feeds S1; changes tr after a rising CLK edge (35.4 to 44.5 ns at the corners and the crossings); sample it on the falling edge |
| CLKD | output | VDDD logic | CLK through a level shifter of its own, loaded as BS, the decimator's clock; BS follows its rising edge by 34.8 to 45.7 ns at the corners (`edges`) |

## Results

Every figure below comes from the whole modulator or the named block as transistors.
The matched units of the range mirror and the DAC are the drawn `unit_array`,
extracted (capacitance only) and simulated in place of its schematic; the other
blocks are schematics with estimated junction areas and wire loads. The dc and
step rows, the transfer table and the start-up figures were run with 1 pF at IIN
(10 pF: IIN pin row and the open items below). "signoff run"
is `signoff run signoff/urbsigma.toml` from the CI run recorded under Run times, at
tt, ss_cold and ff_hot. Worst values over the corners and both ranges are given.

| Figure | Limit | Result | Run |
|---|---|---|---|
| DC error at 0.37 FS, typical | 1 %FS | 0.0293 %FS (tt, 50 uA) | signoff run, `dc` |
| DC error at 0.37 FS, every corner | 2 %FS | 0.157 %FS (ss_cold, 5 uA) | signoff run, `dc` |
| DC error at 0.25 and 0.75 FS, every corner (project) | 2 %FS | 1.27 %FS (tt, 0.25 FS, 5 uA; 0.144 at most elsewhere) | signoff run, `dc` |
| DC error at 0.95 FS, every corner (project) | 2 %FS | 0.331 %FS (tt, 50 uA) | signoff run, `dc` |
| DC error at 0.02 and 0.05 FS, three release phases, every corner (project) | 2 %FS | missed, 4.94 %FS (ss_cold, 0.05 FS, 50 uA); at 0.05 FS 0.46 (tt), 0.37 (ff_hot); pending | signoff run, `dc` |
| Step from 0.9 to 0.05 FS, error after 32 clocks (project) | 2 %FS | 1.73 %FS (ss_cold, 5 uA); at one phase of the pattern, pending step-room-phase | signoff run, `step` |
| Step from 0.05 to 0.9 FS, error after 32 clocks (project) | 2 %FS | 1.46 %FS (ff_hot, 5 uA) | signoff run, `step` |
| V1 from the release, 0.02 and 0.05 FS, lowest (project) | 0.60 V min | 0.943 V (ss_cold) | signoff run, `dc` |
| V2 from the release, 0.02 and 0.05 FS, highest (project) | 2.49 V max | missed, 3.03 V (ss_cold), 2.69 (ff_hot); pending | signoff run, `dc` |
| V1 highest and V2 lowest from the release, 0.95 FS (project) | 2.20 V max, 0.49 V min | 1.61 V, 0.919 V (ff_hot) | signoff run, `dc` |
| V1 lowest and V2 highest after the step down (project) | 0.60 V min, 2.49 V max | 0.909 V, 2.00 V (ss_cold, 5 uA); at one phase of the pattern, pending step-room-phase | signoff run, `step` |
| V1 highest and V2 lowest after the step up (project) | 2.20 V max, 0.49 V min | 1.96 V (ff_hot, 5 uA); V2 missed, 0.079 V (ff_hot, 5 uA), pending | signoff run, `step` |
| Start-up at zero input from the wrong state | 2 %FS | 0.0322 %FS (ff_hot, 5 uA) | signoff run, `dc` at level 0 |
| VDDA current, typical | 0.3 mA | 0.274 mA (tt) | signoff run, `dc` |
| Wake-up time (project) | 10 us | 4.64 us (ss_cold) | signoff run, `wakeup` |
| OTA1 DC gain, S2 held at VCM | 60 dB | 63.6 dB (ff_hot) | signoff run, `ota1` |
| First integrator phase margin | 55 deg | 60.2 deg (ff_hot) | signoff run, `ota1` |
| Second integrator phase margin | 55 deg | 58.9 deg (ff_hot) | signoff run, `ota2` |
| Input Wilson phase margin, 5 uA range, 0.1 to 10 pF source | 55 deg | 64.9 deg (ff_hot) | signoff run, `loops` |
| Input Wilson phase margin, 50 uA range | 55 deg | 80.5 deg (ss_cold) | signoff run, `loops` |
| DAC Wilson phase margin | 55 deg | 57.8 deg (ss_cold) | signoff run, `loops` |
| Wilson output change over +-50 mV, 5 uA range | 0.3 % | 0.00201 % (ss_cold) | signoff run, `mirrors` |
| Wilson output change over +-50 mV, 50 uA range | 0.3 % | 0.0022 % (ss_cold) | signoff run, `mirrors` |
| Wilson output change over +-50 mV, DAC | 0.3 % | 0.0028 % (ss_cold) | signoff run, `mirrors` |
| Range ratio error, 3 sigma of 30 samples at each corner, untrimmed | +-2 % | 1.52 % (ss_cold); 30 samples at each corner | signoff run, `mirrors` |
| Range mirror HD2, 2 kHz at -6 dBFS, both ranges, 0.1 and 10 pF (project) | -80 dBc | -85.3 dBc (ff_hot) | signoff run, `tone` |
| Gain drift, -40 to 125 C (stretch) | 0.3 % | 0.0219 % (ff_hot) | signoff run, `mirrors` |
| SNDR, model, 5 uA range, worse of 0.1 and 10 pF | 72 dB | 73.3 dB (ff_hot); 74.4 (tt), 75.0 (ss_cold) | signoff run, `model` |
| SNDR, model, 50 uA range | 72 dB | 73.1 dB (ff_hot); 75.9 (tt), 76.3 (ss_cold) | signoff run, `model` |
| SNDR, model (stretch) | 80 dB | missed, 73.1 dB (ff_hot) | signoff run, `model` |
| Model against transistors, weighted mean at 0.05 to 0.9 FS, both ranges | 1 %FS | 0.379 %FS (tt) | signoff run, `agreement` |
| Decimator testbench failures, unknown bits after reset | 0, 0 | 0, 0 | signoff run, `decimator` |
| Range ratio error with no mismatch, worst of 0.25, 0.37 and 1.0 FS (project) | +-0.5 % | 0.037 % (ff_hot) | signoff run, `mirrors` |
| C1, from the first integrator's transimpedance at 1 kHz (project) | 10 to 16.5 pF | 11.06 pF (ff_hot), 12.51 (tt), 14.04 (ss_cold) | signoff run, `ota1` |
| Decimator flow: violations, setup and hold slack at ss_100C_1v60 and ff_n40C_1v95, 5 % derate | 0, 0 ns, 0 ns | 0, 189.9 ns, 0.26 ns | signoff run, `flow` |

The rows marked "project" are the project's own, held in signoff/urbsigma.toml
beside the locked ones.

Other recorded runs, outside the rows:

| Figure | Result | Run |
|---|---|---|
| In-band output current noise at midscale, 5 uA range (estimate from .noise), with IREF from a noiseless source as in every SNDR figure | 151.3 pA (tt), 151.3 (ss_cold), 152.8 (ff_hot); mirror 126.3 / 129.8 / 123.3, DAC 83.3 / 77.7 / 90.3, input stage 2.3 / 2.1 / 2.6. The DAC copies IREF one to one, so IREF's own in-band noise reaches the output beside these and must stay well under them; a single W=4 L=8 kit nfet sink holds the pin's compliance, but with its flicker noise the SNDR falls under 72 dB | `make noise` |
| DAC1 charge per pulse into the first integrator beyond its ideal value, at pattern means of 0.25 and 0.75 (0001, 0111), and its slope over the full scale | -0.29 / 1.53 fC, 3.64 fC (tt); -1.13 / 0.55, 3.35 (ss_cold); 0.42 / 2.73, 4.63 (ff_hot); S1 spans 15.3, 12.5 and 18.7 mV | `dacq` deck of `signoff sim model` on d8ec555 |
| Wake-up time, VDDA and IREF valid to DAC1 within 0.1 % and every bias settled | 3.0 us (tt), 4.6 (ss_cold), 3.4 (ff_hot) | signoff run, `wakeup` |
| Integrator swing, where S1 or S2 leaves its centre by 1 mV: V1 low to high, V2 low to high | 0.40 to 2.69 V, 0.34 to 2.97 V (tt); 0.32 to 2.61, 0.27 to 2.73 (ss_cold); 0.53 to 2.42, 0.44 to 3.18 (ff_hot) | `make swing` |
| Centring sink against DAC2 | 0.116 uA (tt), 0.118 (ss_cold), 0.115 (ff_hot) against 0.231 uA (tt) | signoff run, `ota1`; `model` deck |
| Loop delay tr, CLK to b, with the release flop | 38.8 ns (tt), 44.5 (ss_cold), 35.4 (ff_hot); 35.7 to 44.4 at the six crossings | `make edges`; `make crossings` |
| Input-dependent DAC edge spread, V2 - VCM from 1 to 300 mV | 15 ps (tt) | `make edges` |
| Overload, 1 pF at IIN: 2 FS from the supply ramp until 18 us after the RSTN release, with CLK started only as it ends, then 0.37 FS; IIN peak above VDDA, and the error of the 64-clock mean read 36 clocks after the overload ends | 0.73 V, 0.013 %FS (tt); 0.89 V, 0.34 %FS (ss_cold). This is the return of a loop overloaded from its start. After an overload that arrives while the loop runs, the mean read 36 clocks later fails the 2 %FS of the dc rows, so readings after an overload are to be discarded for longer; no bench of the project measures how long | `make overload`, and the same bench at ss_cold |
| S1 window at ss_cold, full scale | 1.07 to 1.60 V | `make mirrors` |

`make waves` plots the loop nodes at ss_cold in the 50 uA range
(doc/step_ss_cold.png and doc/release_ss_cold.png). Through the step from 0.9 to
0.05 FS and back, S1 and S2 stay at VCM, V1 between 1.00 and 1.73 V and V2
between 0.93 and 1.55 V, and the loop regulates within a few clocks of each step.
After the release at 0.02 FS the range mirror is still waking: V1 rests at 0.94 V
after two DAC pulses, V2 climbs to its rail near 3.0 V by 44 us and S2 then leaves
VCM, so that case misses its rows (pending dc_error_low and room_v2_high). The bias
lines are plotted by `make datasheet` (doc/wakeup.png).

The bitstream mean follows the input over the range (`make transfer`: the dc bench
at tt, RSTN released at a falling CLK edge, 32 settling clocks after the release,
then the 64-clock weighted mean; the other levels and corners of the signoff run
are in the rows above):

| Level (FS) | Mean, 5 uA range | Mean, 50 uA range | Error, worst range (%FS) | V2 swing (V) |
|---|---|---|---|---|
| 0.01 | 0.000 | 0.018 | 0.86 | 1.29 to 2.29 |
| 0.02 | 0.000 | 0.000 | 1.94 | 1.54 to 1.98 |
| 0.05 | 0.042 | 0.049 | 0.27 | 1.27 to 1.53 |
| 0.1 | 0.097 | 0.098 | 0.23 | 1.26 to 1.48 |
| 0.15 | 0.144 | 0.150 | 0.05 | 1.26 to 1.42 |
| 0.2 | 0.194 | 0.198 | 0.11 | 1.26 to 1.41 |
| 0.3 | 0.294 | 0.299 | 0.04 | 1.25 to 1.40 |
| 0.4 | 0.394 | 0.398 | 0.09 | 1.24 to 1.38 |
| 0.5 | 0.495 | 0.498 | 0.19 | 1.23 to 1.39 |
| 0.6 | 0.595 | 0.598 | 0.15 | 1.23 to 1.38 |
| 0.7 | 0.693 | 0.698 | 0.02 | 1.20 to 1.37 |
| 0.8 | 0.794 | 0.799 | 0.15 | 1.20 to 1.36 |
| 0.9 | 0.894 | 0.901 | 0.30 | 1.13 to 1.36 |
| 0.95 | 0.942 | 0.946 | 0.14 | 1.09 to 1.34 |

From 0.05 to 0.95 FS the error stays at 0.30 %FS or less at tt (0.25, 0.37, 0.45,
0.55, 0.65, 0.75 and 0.85 FS were run too and lie within 0.20 %FS), and V2 stays
within 1.09 to 1.53 V. At 0.02 FS the window holds no 1 in either range, because
the loop's pattern there repeats over some 100 clocks and the first 1s fall in the
settling clocks, so the row reads the level itself. The 64-clock window cannot
resolve that level, and the decimator's 382-bit window is the one that reads it.
At ss_cold the range mirror is still waking 32 clocks after the release at 0.05 FS
in the 50 uA range (4.94 %FS, pending dc_error_low). The transfer sweep, the
`make waves` plots and the datasheet plots were made before the loop delay moved
to its gate capacitor (commit c08496f, tr 0.4 ns shorter at tt) and before the dc
deck took the KLU solver (commit e64debc), and were not made again after either;
with KLU a level's 64-clock figure can move by a bit of the window (design notes,
"Solver of the dc bench").

The model, its agreement with the transistors, the decimator and its flow are
described in the design notes, and doc/datasheet.rst holds the datasheet with its
plots. Three faults are planted in the modulator's configuration: the range
switch on the wrong gate line (caught by range_ratio_nominal), the C1 plates drawn
with one side a tenth of its length (caught by c1_capacitance) and a decimator
integrator one bit short (caught by decimator_bench). The layout fault sits in the
unit array's own configuration.

The whole loop on transistors, fed the specification's tone noise-free (`make
looptone` on d8ec555: 200 settling and 4096 recorded clocks, reltol 1e-4, Hann,
1 pF at IIN), against the model on the same record with its noise off:

| Corner | Transistors, 5 uA: SNDR, HD2, HD3 | Transistors, 50 uA | Model, 5 / 50 uA |
|---|---|---|---|
| tt | 78.9 dB, -93.3, -84.2 dBc | 78.5 dB, -82.4, -84.6 dBc | 83.1 / 76.4 dB |
| ss_cold | 80.3 dB, -85.5, -88.3 dBc | 84.5 dB, -92.2, -88.7 dBc | 87.0 / 82.1 dB |
| ff_hot | 74.9 dB, -83.2, -77.2 dBc | 78.2 dB, -87.9, -80.8 dBc | 77.3 / 76.9 dB |

HD3 at ff_hot (-77.2 and -80.8 dBc) misses the -80 dBc aim, and the model is
2.4 to 6.7 dB high in the 5 uA range and 1.3 to 2.4 dB low in the 50 uA range, so
the record's aim of 2 dB is not met yet (design notes, DAC1 transition charge
into the real integrator). The model columns come from the block decks of the
same circuit (the CI run of 93ccb77), with DAC1's charge per 0101 pulse into the
real first integrator.

Open items stand in `signoff/pending`, which CI prints:

- The IIN peak in overload misses its 0.8 V aim at ss_cold.
- At 0.05 FS and below the range mirror is still waking 32 clocks after the
  release at ss_cold (and at ff, -40 C, 3.6 V with high res and cap), so the
  low-input rows and V2's room there miss (dc_error_low, room_v2_high). With
  10 pF at IIN and the 8 us hold, 0.05 FS also fails at tt in both ranges, while
  the input current charges the pin (dc_error_low).
- The step bench steps the input at one phase of the loop's pattern. There V2
  stays inside its bound after the step down, while at another phase the same step
  took V2 to 2.75 V at ff_hot (step-room-phase).
- At the crossing of ss, 125 C and 3.0 V with low res and cap, V2 falls under its
  0.49 V bound at 0.95 FS (crossing-room-top-v2).
- The review of the input stage left three cases open: distortion at the
  crossings of passives against process, which takes the model to 70.1 dB in the
  50 uA range at ff, 125 C, 3.6 V with high res and cap, light-load stability and
  supply coupling.
- The CI run is longer than its 30-minute aim (ci-time).

## Unit array layout

The matched units of the range mirror and the DAC are drawn as one cell,
`unit_array`, in a common-centroid pattern (doc/unit_array.png, and the design
notes). `signoff run signoff/unit_array.toml` signs it off on its own, with the
Wilson output row on the extracted netlist at every corner, and
`signoff/urbsigma.toml` simulates its extracted netlist in every bench.

| Figure | Limit | Result |
|---|---|---|
| DRC (Magic and KLayout), LVS | clean, match | no violation; 66 devices and 23 ports match |
| Cell size | | 293.9 um x 234.3 um, 68 853 um^2 |
| Wiring capacitance | | 2693 fF, of which vss 2142 fF and vdda 1474 fF (n-wells); pg 339 fF, pm0 165 fF, hs 98 fF, g 80 fF |
| Wilson output change over +-50 mV, output against low-range unit at 2.5 uA, extracted | 0.3 % | 0.0012 % (ss_cold) |
| Centroid spread of the output, low-range and mean input units, and of the DAC units | 0.5 um | 0 um |
| Layout fault (output unit's halves at the row end) | caught | caught by `make centroid` |

## Run times

Measured on this 8-core machine, from the run folders of the CI run below (each
run from its deck to its last file, with the machine full):

| Bench | Runs | Sum of run times | Longest run |
|---|---|---|---|
| `dc` | 66 (22 a corner) | 11017 s | 203 s |
| `model` | 3 | 4585 s | 1581 s |
| `agreement` | 1 (12 dc runs at reltol 1e-4, 7 block decks, 12 model runs, one after another) | 4383 s | 4383 s |
| `step` | 6 (reltol 1e-4) | 4576 s | 804 s |
| `mirrors` | 93 | 779 s | 14 s |
| `flow` | 1 | 496 s | 496 s |
| `wakeup`, `loops`, `tone`, `ota1`, `ota2`, `decimator` | 16 | 548 s | 92 s |
| planted faults: `decimator` (short integrator), `mirrors` (wrong range switch), `ota1` (short C1) | 7 | 135 s | 93 s |

The rows take about 26 400 CPU-seconds on this machine, where the dc bench's 66
runs took 11017 s against 6934 s in the run of 93ccb77 below, and the single dc run
at tt (0.05 FS, 5 uA range) took 120 s alone (its deck from the CI run of e1556f7,
run again by itself with signoff's start-up file) against the 75 s that the dc
deck's solver note records from an earlier commit. signoff starts the `agreement` command 387 s into the rows,
and its transistor runs and block decks go one after another on one core for
4383 s, so it is the longest pole, and its time-outs are tripled in the
configuration (`patience = 3`). Its dc runs take reltol 1e-4, which a run at ten
times tighter tolerance showed the agreement figure needs, and its `dacq` deck,
like the model's, drives the real first integrator (the model command's longest
corner took 1581 s with the machine full). The model's tone runs take about a second each in Verilator, so the `model`
command is its seven block decks. The two circuit faults fail rows on benches of a
few seconds: the short C1 reads on c1_capacitance from the `ota1` bench and the
wrong range switch on range_ratio_nominal from the nominal `mirrors` run. `make
crossings` takes the swing 5 to 7 minutes and the dc cases 4 to 9 minutes a
crossing, and `make datasheet` took 7 min 51 s (both before the dc deck took KLU).

The whole CI run (`.ci/run` with CI=true on a clean clone of commit 62e8a68 with
an empty HOME: the Tcl tests, the centroid check, then `signoff run` on both
configurations) took 81 min 31 s of wall time alone on the machine, against an
aim of 30 minutes (ci-time, pending), and ended SIGNOFF OPEN on
signoff/urbsigma.toml (dc_error_low, room_v2_high and step_room_v2_low open, all
pending, and the three faults caught) and SIGNOFF PASS on signoff/unit_array.toml,
with every row's figure as in the run of 93ccb77. The modulator's rows took 4775 s
and its planted faults 94 s. The clean-clone run of a8d67f6 (documents only
changed), cloned beside the shared plan so that signoff also compared the locked
limits (lock passed), took 71 min 45 s alone with the same verdicts and figures:
rows 4202 s, the agreement command 3828 s of them from 366 s, faults 80 s. On the same machine the clean-clone run of e1556f7,
with signoff's time-outs doubled, ended SIGNOFF FAIL after 72 minutes: the
agreement command had not finished within its 60 minutes, so model_agreement gave
no value. The clean-clone run of 93ccb77, with the same rows, took 50 min 42 s
with one other ngspice run on the machine for its first 17 minutes (rows 2953 s, of which
the agreement command 2681 s; faults 70 s). Before it, the clean-clone run of
ca97b2b took 33 min 39 s alone on
the machine, and that of b53c75a (the whole-loop
record target added, no row changed), took 38 min 13 s alone on the machine with
the same verdicts; its `agreement` command ran 1952 s and its dc runs 6763 s in
all, so the same work varies by about a tenth from run to run. The run of b2605ba
took 64 min 15 s and that of 19518f3 90 min 3 s. The aim is still missed, and the
miss stands in `signoff/pending` (ci-time).

## Tools

The sign-off command `signoff` is a tool the project needs. It is installed on the
build machines and is not part of this repository. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the pending list, `signoff/pending`, which CI prints. ngspice, Magic, Icarus
Verilog, Verilator (the model's runs), Yosys, OpenROAD with the flow scripts in $FLOW_HOME, tclsh and make are
the other tools used. KLayout's Python module draws the layout picture, and
gnuplot (Debian's gnuplot-nox) the datasheet plots.

| Command | What it does |
|---|---|
| `make sim` | the whole modulator at typical with a DC input of 0.37 FS, both ranges; prints the bitstream mean and its error |
| `make test` | the Tcl tests, the centroid check, then `signoff run` on signoff/urbsigma.toml and signoff/unit_array.toml |
| `make overload` | 2 FS from the supply ramp until 18 us after the RSTN release, CLK held low until it ends, then 0.37 FS (5 uA range, tt, 1 pF at IIN) |
| `make edges`, `make noise`, `make loops`, `make mirrors`, `make dacq`, `make tone`, `make wakeup` | one bench at tt, ss_cold and ff_hot |
| `make crossings` | the shortest bench of each block, the swing and every case of the dc rows at six crossings of process, supply, temperature and passives (crossings/crossings.toml, outside CI; the swing takes 5 to 7 minutes and the dc cases 4 to 9 minutes on 8 cores at each crossing, the other benches under a minute each) |
| `make looptone` | the whole loop on transistors fed the specification's tone (200 settling and 4096 recorded clocks, noise-free, reltol 1e-4, Hann window, bin 4 at 1953.125 Hz), both ranges at tt, ss_cold and ff_hot, then the model at the same corners, whose record_* figures are the same record with its noise off, and the ff_hot spectrum in doc/looptone_ff_hot.png (outside CI; the six records took about two hours side by side on 8 cores with other runs on the machine) |
| `make transfer` | the dc bench at typical from 0.05 to 0.95 FS, both ranges |
| `make layout` | draws the unit array in Magic into build/layout (about 0.5 s) |
| `make centroid` | the layout, then the common-centroid check of its placement |
| `make picture` | the layout, then doc/unit_array.png through KLayout |
| `make decimator` | the decimator testbench around the model and its reset test in Icarus |
| `make flow` | the decimator through the stock OpenROAD flow (sky130hd), timed at the slow and fast corners |
| `make datasheet` | the model at tt, the wake-up and the transfer on transistors, then the datasheet plots in doc/ (installs gnuplot-nox when missing) |

`.ci/run` installs what it needs and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; `range_mirror.spice` and `unit_array.spice` are typed out by `tools/gen_range_mirror.tcl` and `tools/gen_unit_array.tcl` |
| bench/ | ngspice testbenches |
| layout/ | the Magic script of the unit array and its picture script |
| tools/ | measurement scripts in Tcl, the model and agreement commands, the SNDR, the decimator driver, the netlist generators and the centroid check |
| tests/ | Tcl tests (`tests/run.tcl`), their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run by `make crossings` outside CI |
| doc/ | datasheet, design notes, the design review table and the datasheet plots (scripts in doc/plots) |
| model/ | the real-number SystemVerilog model, its testbench and the block decks that characterise it (model/char) |
| rtl/ | the sinc3 decimator |
| flow/ | the decimator's OpenROAD flow script, its configuration and SDC |
