Design review
=============

The plan was reviewed before design work against the specification, working
concrete cases by hand. A second reading of the plan added two cases (S1 and S2),
the review of the first circuit added W1 to W8, and a review of the range
mirror's input stage, given only the specification and the change, added I1 to I6.
The review of the built IP added W9 to W21 and, from a reading of the plan's new
sections, P1 to P5; the rows below cover the start, the steps, the loop room, the
crossings and the run time.
This table keeps each finding, the test or run that covers it, and where it stands.
Figures name the run that made them. "signoff run" is the whole
``signoff run signoff/urbsigma.toml`` with the extracted unit array and the other
blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Range ratio sized at full-scale gm/ID: 400 um^2 units at 0.37 FS give a 3 sigma error of 2.2 %
     - serious
     - N units of 960 um^2 (W=48 L=20); the ratio is judged at the worst of 0.25, 0.37 and 1.0 FS
     - ``mirrors`` bench, row range_ratio_mismatch (30 samples at every corner)
     - Met at every corner: 1.22 % (tt), 1.52 % (ss_cold), 0.99 % (ff_hot) at 3 sigma (``mirrors --samples 30``).
   * - R2
     - Noise budget does not close at 72 dB with small mirror devices
     - serious
     - Same sizing as R1; sizes are frozen only after the noise estimate at every corner
     - ``noise`` bench (.noise estimate, 5 uA range at midscale)
     - Estimate: 151.3, 151.3 and 152.8 pA in all at tt, ss_cold and ff_hot (``make noise``; mirror 126.3 pA and DAC 83.3 pA at tt), against 220 pA. The ``model`` command runs the noise bench in both ranges at the same corner and feeds it to the model, whose SNDR is 74.1 dB at worst (5 uA, ff_hot, CI run of bed5461).
   * - R3
     - Bias chain locks at zero input if b = 1 at power-up
     - serious
     - RSTN holds b = 0 through the supply ramp and shorts C1 and C2
     - Row startup: ``dc`` bench at level 0, both ranges, every corner, starting from b = 1 and V2 low
     - Met at every corner (signoff run)
   * - R4
     - High-range Wilson loop has no phase margin
     - serious
     - Accumulation-mode pfet from H to G with 45 kOhm in series for the 5 uA range, plus pfet and MIM switched in with RANGE, sized for the charge null (W4)
     - ``loops`` bench, rows mirror_phase_margin_low and _high at every corner
     - Met: worst 64.9 degrees in the 5 uA range and 81.1 degrees in the 50 uA range (``loops`` bench, all three corners)
   * - R5
     - Agreement bench alone fills the CI time
     - serious
     - Agreement runs its transistor runs in parallel workers; faults aim at short benches
     - README records the wall time of each bench and of the whole run
     - The ``agreement`` command runs its twelve dc runs and the model's block decks one after another, each in its own folder on one ngspice thread, since signoff already keeps a worker on every core: 1758 s (its dc runs 20 minutes, its decks 9 minutes) inside the CI run of b2605ba, the longest pole of that run. The README records each bench's runs and time; the whole run missed the 30-minute aim (pending ci-time).
   * - R6
     - DAC edges follow the comparator's decision time
     - moderate
     - Retiming latch clocked tr after CLK drives the steering pairs
     - ``edges`` bench, V2 - VCM from 1 to 300 mV of both signs
     - Recorded at tt: tr 38.8 ns, input-dependent edge spread 15 ps, rise-to-fall spread 40 ps (``make edges``, with the delay on a gate capacitor)
   * - R7
     - OTA1 gain and phase margin at the corners
     - moderate
     - OTA1 at 160 uA (120 uA tail, 20 uA per branch) with 3 pF at V1
     - ``ota1`` bench prints gain_db, pm_deg and gm_ms at every corner
     - Met: 63.4 dB, 62.6 degrees and 0.83 mS at ff_hot (signoff run)
   * - R8
     - .noise reads low or NaN through fully-on switches
     - moderate
     - The summation takes only listed mirror and DAC devices and refuses a negative or NaN entry
     - Tests noise_one, noise_negative and noise_nan of the Tcl suite
     - Done
   * - R9
     - Decimator samples BS while it changes
     - moderate
     - BS comes from the retiming latch; the decimator samples on the falling edge
     - ``edges`` bench (BS delay); flow rows with an input delay of 0 to 50 ns
     - BS follows CLKD by 34.8 to 45.7 ns at the corners (``edges``). The decimator samples BS on the falling edge; the flow's SDC gives BS 27 to 60 ns after the rising edge, and the flow rows give 189.9 ns of setup and 0.26 ns of hold slack with a 5 % derate (CI run of bed5461). The decimator testbench also checks that BS is quiet for 200 ns before each falling CLKD edge.
   * - R10
     - Over-range input drives IIN to junction breakdown
     - moderate
     - p-diode clamp from H to VDDA, a 100 um^2 pfet drain junction
     - ``make overload``: 2 FS from the supply ramp until 18 us after the RSTN release, CLK started as it ends, then 0.37 FS, 5 uA range, 1 pF at IIN; the 64-clock window is read 36 clocks after the overload ends
     - First cut, clamp on H: tt VDDA + 0.76 V, err_pct 0.20 %; ss_cold VDDA + 0.90 V, err_pct 0.68 %, over the 0.8 V aim and open. The clamp now sits on the IIN pin ahead of the input stage: tt VDDA + 0.73 V, err_pct 0.013 %; ss_cold VDDA + 0.89 V, err_pct 0.34 %, still over the aim and open. These errors are the return of a loop overloaded from its start; after an overload that arrives while the loop runs, the mean read 36 clocks later fails the dc rows' 2 %FS, so readings after an overload are to be discarded for longer (README).
   * - S1
     - DAC1 switching errors are missing from the model, so the SNDR rows could pass a circuit below 72 dB
     - moderate
     - Measure the charge per transition on the transistors and give it to the model
     - ``dacq`` bench: charge into S1 for the patterns 1111, 0101, 0011 and 0000
     - Measured with the present DAC (``dacq`` bench, Gear, reltol 1e-5): each pulse loses 0.60 fC at tt, 0.31 fC at ss_cold and 0.83 fC at ff_hot, and 0101 and 0011 differ by 0.059, 0.105 and 0.044 fC. The model takes the charge lost per pulse from the dacq bench, run inside the ``model`` command at the same corner, half at each DAC1 edge.
   * - S2
     - Low-range distortion and stability depend on the IIN source capacitance, which has no stated limits
     - moderate
     - State the source capacitance range in the pin table and hold the rows at both ends
     - ``loops`` bench sweeps 0.1, 0.5, 1 and 10 pF, and pm_low_deg is the worst of them
     - Stability held from 0.1 to 10 pF at every corner (64.9 degrees worst, ``loops``). The ``tone`` bench measures the mirror's distortion at 0.1 and 10 pF (see W4). The model takes the mirror's charge at 0.1 and 10 pF, and sndr_low and sndr_high are the worse of the two ends (``model``).
   * - W1
     - Wake-up slower than the RSTN release: at 0.75 FS and tt the DAC was still settling when RSTN rose at 6 us, and V1 and V2 ran to their rails for about 40 clocks
     - serious
     - A kick that pulls IREF down while RSTN is low and the input unit's drain sits above the gate line, 6 pF from IREF to VSS, and RSTN released 8 us after VDDA and IREF are valid
     - ``wakeup`` bench at every corner (wake_us); ``dc`` at 0.75 FS at tt and ss_cold
     - Met: 3.4, 4.6 and 3.5 us at tt, ss_cold and ff_hot, 6.2 us at worst with a kit sink and a 1 us ramp. At 0.75 FS the loop regulates from its first clock (0.10 %FS or less).
   * - W2
     - IREF pin too low for a real sink: 0.35 V at ss_cold
     - moderate
     - Cascodes of W=160 L=1 lift the pin to 0.45 V at ss_cold; the dc bench can draw IREF through a kit nfet sink (``sink=1``)
     - ``wakeup`` bench (iref_v); ``dc`` at ss_cold with ``sink=1``
     - Pin 0.45, 1.06 and 1.77 V at ss_cold, tt and ff_hot, below the 0.5 V aim at ss_cold. With the kit sink on a fixed gate at ss_cold the pin sits at 0.47 V, the sink moves by less than 0.5 % between 0.47 and 0.55 V, and the dc error at 0.37 FS is 0.041 and 0.032 %FS. A sink mirrored from a matched diode does not hold its diode's current within 0.5 % there, a gain error against the user's reference (README, IREF pin).
   * - W3
     - Range ratio at ff_hot carries 0.54 % of leakage from the off range switches and off units
     - serious
     - Long, narrow gate switches and pull-downs; the switched units' cascodes are cut off H and pulled low in the 5 uA range
     - ``mirrors`` bench, row range_ratio_mismatch with 30 samples at every corner
     - Nominal ratio error 0.058 % at ff_hot (``mirrors``). 30 samples at 3 sigma: 1.22 % (tt), 1.52 % (ss_cold), 0.99 % (ff_hot), against 1.61 % at ff_hot before.
   * - W4
     - Range mirror distortion caps SNDR near 60 dB (HD2 -52 to -71 dBc at 2 kHz)
     - serious
     - Regulated common gate holds IIN still; cascode W/L equal to the mirror device; Cf of accumulation pfet and MIM sized at the charge null in each range
     - ``tone`` bench, both ranges, 0.1 and 10 pF, every corner
     - Met at the corners: HD2 -86.1 dBc at worst (ff_hot, 5 uA, 10 pF) with the extracted cell (``tone``), held by the project's row mirror_hd2 at every corner. Open at the crossings of passives against process (I1). The model takes the mirror as its static transfer f(i_in) plus dQ(i_in)/dt, both read from the range mirror with its source at the same corner (``model``, deck ``front``).
   * - W5
     - Noise groups named schematic instances, which extraction renumbers
     - moderate
     - The groups take every device of the drawn cell ``xunits`` by its device model
     - ``noise`` bench on the extracted cell at every corner; test cases noise_extracted and noise_schematic_units of the Tcl suite
     - Done. 151.3, 151.3 and 152.8 pA in all at tt, ss_cold and ff_hot (mirror 126.3, 129.8, 123.3 pA; DAC 83.3, 77.7, 90.3 pA), an estimate from .noise on the extracted cell
   * - W6
     - No check sees the common-centroid placement
     - moderate
     - ``tools/centroid.tcl`` reads the unit placement from the drawn cell and fails beyond 0.5 um, with its own tests; the layout fault moves the output unit's halves to the row end
     - ``make centroid`` in CI; fault output_unit_at_row_end in signoff/unit_array.toml
     - Done. Spread 0 um for the N and the P units; the fault is caught (``signoff run signoff/unit_array.toml``)
   * - W7
     - The decimator's clock has no pin
     - moderate
     - CLKD through a second level shifter
     - ``edges`` bench, BS-to-CLKD skew
     - Done. CLKD leaves through its own level shifter with 20 fF, as BS does. BS follows CLKD by 38.2 to 40.0 ns (tt), 43.8 to 45.7 ns (ss_cold) and 34.8 to 36.6 ns (ff_hot) (``edges``). The flow's SDC constrains BS from 27 to 60 ns, which also covers tr at the crossings.
   * - W8
     - Loop margins thin before drawing
     - low
     - Recheck both Wilson margins with the extracted cell
     - ``loops`` bench on the extracted cell at every corner, rows mirror_phase_margin_low, mirror_phase_margin_high and dac_phase_margin
     - Met on the extracted cell (signoff run): 64.9, 81.0 and 57.9 degrees at worst
   * - W9
     - Stale first bit at the RSTN release: the retiming latch passed the StrongARM's last decision in reset (0.05 FS, 50 uA range, tt: b = 1 from 12.0 to 12.29 us)
     - serious
     - A flop on the rising CLK edge, cleared by RSTN, holds the retiming latch, so b stays 0 until the first decision after the release
     - ``dc`` at 0.02 and 0.05 FS with the release 5 ns before a rising edge, mid-high and at the falling edge, both ranges, every corner (row dc_error_low); ``edges`` for tr
     - Done for the release: b stays 0 until tr after the first rising edge after the release at every phase, tr moves by 0.05 ns. The low-input rows are open (pending dc_error_low): 0.05 FS in the 50 uA range reads 4.94 %FS at ss_cold at every phase, because the range mirror is still waking at light load (design notes, Low inputs after power-up); tt and ff_hot read 0.46 and 0.37 %FS at worst (signoff run).
   * - W10
     - V1 and V2 reach their rails at low inputs and after steps (0.9 to 0.05 FS: V1 0.64 V, V2 2.5 to 2.7 V; back: V2 0.04 V)
     - serious
     - C1 doubled with DAC2 halved, C2 doubled, sink half of DAC2 (P1)
     - ``step`` bench, 0.9 to 0.05 FS and back, both ranges, every corner (rows step_error_down, step_error_up and the step_room rows); rows room_v1_low, room_v2_high, room_top_v1_high, room_top_v2_low; ``swing`` bench
     - Steps met: 1.89 %FS at worst 32 clocks after the step down (ff_hot, 50 uA) and 0.44 %FS after the step up; V1 stays at 0.85 V or above and V2 at 0.50 V or above at every corner. V2 reaches 2.75 V after the step down at ff_hot in the 50 uA range, inside that corner's swing but over the single bound (pending step_room_v2_high). After the release at 0.02 and 0.05 FS V1 stays at 0.94 V or above, and V2 reaches 3.03 V only at ss_cold, where the mirror is still waking (pending room_v2_high) (signoff run).
   * - P1
     - The DAC2 and sink split cannot set V1's span; the sink put V1's centre 93 mV below VCM at ss_cold
     - serious
     - Sink derived from the DAC2 mirror as half of DAC2 by device count; C1 scaled with DAC2; OTA margins rechecked; swing floors measured
     - ``ota1``, ``ota2`` and ``swing`` at every corner; the ``step`` and room rows
     - Done: the sink is 0.115 to 0.118 uA against DAC2 0.231 uA (``ota1``, model deck); OTA1 keeps 61.7 dB and 62.5 degrees, OTA2 63.9 degrees at worst (ff_hot); V1 swings 0.32 to 2.61 V at ss_cold and 0.53 to 2.42 V at ff_hot (``swing``, design notes).
   * - P2
     - V2 left out of the budget; a long release hold rails it
     - serious
     - C2 doubled; b held for one clock at most after the release
     - as W10; the release flop (W9)
     - Done for the release and the steps: b holds 0 for at most one clock after the release (``edges``, dc runs at three phases); after the release V2 stays within 0.92 to 1.70 V from 0.05 to 0.95 FS at tt and ff_hot, and reaches 2.01 V (tt) and 2.70 V (ff_hot) at 0.02 FS. Open where the mirror is still waking (ss_cold, above).
   * - I1
     - The 50 uA charge null mixes MIM and gate oxide, which process does not hold together
     - serious
     - A null of nfet capacitance alone (tried, then taken back because it slowed the OTA cascode bias lines to 11.9 us at ss_cold)
     - ``tone`` at the crossings (``make crossings``)
     - Open: -71.9 dBc in the 50 uA range at ff, 125 C, 3.6 V with high res and cap (``make crossings``, extracted cell), -78.1 at ss, -40 C, 3.0 V with low res and cap (review run). Pending input-hd2-crossings.
   * - I2
     - Body effect shuts the switch to the nine switched units at light load (1 %FS at 0.002 to 0.01 FS, ff_hot)
     - moderate
     - n-well of the switch on H
     - ``mirrors`` and ``tone`` at every corner
     - Done: nominal ratio error 0.037 % at ff_hot, HD2 -86.1 dBc at worst
   * - I3
     - Input loop at light load: 17.4 degrees at 0.01 FS with 10 pF; 5 uA Wilson 53.5 degrees at ss_cold, 0.01 FS
     - moderate
     - Keep the input loop's second pole above crossover down to 0.01 FS; add 0.01 and 0.03 FS to ``loops``
     - ``loops`` at 0.01 and 0.03 FS
     - Open (pending input-loop-light-load). The loops bench still covers 0.25 to 1 FS.
   * - I4
     - Drive capacitor returned to VDDA couples VDDA into the output: 37 uA/V at 1 MHz against 0.064 uA/V for the first cut
     - moderate
     - Return the drive capacitor to VSS or make it a Miller capacitor, with another start-up path
     - an ac supply case in ``tone``
     - Open (pending input-supply-coupling)
   * - I5
     - A step from 0 to 0.37 FS with 10 pF waits until IIN reaches 3.28 V, then peaks at 16.2 uA for 0.4 us
     - low
     - None now; to be stated in the datasheet
     - review run
     - Recorded here
   * - I6
     - IIN sits at 2.68 to 2.86 V, 0.145 V below VDDA at ss_cold, so the 100 MOhm source model takes 28.6 nA
     - low
     - State the IIN compliance in the pin table
     - README pin table
     - Done: the pin table states 2.69 to 2.85 V
   * - W12
     - The crossings table was half empty: 19 of 42 cells not run, and mirrors at no crossing on the present netlists
     - moderate
     - Every cell run and recorded
     - ``make crossings`` (every bench at every crossing, with swing added)
     - Done: every bench at all six crossings (design notes, Crossings). Misses there are listed: HD2 at two crossings and the model's 70.1 dB in the 50 uA range at ff, 125 C, 3.6 V with high res and cap (input-hd2-crossings), V2 after the release at 0.02 FS (room_v2_high), 0.05 FS at ff, -40 C, 3.6 V (dc_error_low), V2 at 0.95 FS at ss, 125 C, 3.0 V with low res and cap (crossing-room-top-v2)
   * - W18
     - The room bounds came from the corners, not the crossings: V1 top 2.30 V and V2 top 2.56 V at ff, 125 C, 3.0 V, under the rows' 2.37 and 2.68 V
     - moderate
     - Bounds from the lowest swing top and highest swing bottom over corners and crossings, less 50 mV
     - ``swing`` at every crossing (``make crossings``); the room rows
     - Done: ss, 125 C, 3.0 V with low res and cap sets V1 at 0.544 to 2.255 V and V2's top at 2.549 V, so the rows hold V1 within 0.60 to 2.20 V and V2 under 2.49 V; V2's bottom stays at 0.49 V (ff_hot, 0.441 V)
   * - W17
     - CI near its landing limit and oversubscribed: 362 CPU-minutes, 28 ngspice processes on 8 cores while the model commands ran
     - serious
     - Each fault on the shortest bench whose row it fails; decks inside a command one after another; schedule in the README
     - Clean-clone CI wall time
     - Partly done: the mirrors bench bisects the S1 window (5 s a run against 69 s, over 183 runs), the ``model`` and ``agreement`` commands run their decks and model runs one after another, the model runs in Verilator (1.3 s a tone run against about two minutes in Icarus), the dc deck takes KLU, and the two circuit faults fail rows of their own on short benches (c1_capacitance from ``ota1``, range_ratio_nominal from ``mirrors``; 60 s for all three faults). The CI run of ca97b2b took 33 min 39 s against 64 min 15 s for b2605ba; the ``agreement`` command's serial chain (1725 s) is the longest pole and needs signoff's time-outs doubled, and the 30-minute aim is still missed (pending ci-time). With the agreement's dc runs and the step bench at reltol 1e-4 (the tolerance check) and the dacq deck on the real integrator, the CI run of 93ccb77 took 50 min 42 s, the agreement command 2681 s of it; on a slower machine that of 62e8a68 took 81 min 31 s, the command 4383 s, with signoff's time-outs tripled
   * - P5
     - The run time had no schedule: the model commands started their decks side by side, and the longest pole was not shown
     - moderate
     - A schedule in the README with each bench's runs, CPU time and the longest pole
     - README, Run times
     - Done: the table comes from the run folders of the CI run of ca97b2b; the longest pole is the ``agreement`` command (1725 s from 144 s into the rows)
   * - W11
     - The whole loop on transistors has no SNDR margin at ff_hot (74.5 and 72.9 dB noise-free on b632f29, HD2 -77.3 and -75.5, HD3 -77.0 and -78.0 dBc), and the model on the same record reads 77.9 to 80.3 dB
     - serious
     - HD2 and HD3 of the whole loop at or under -80 dBc noise-free at every corner; the transistor record beside the model's, within 2 dB of SNDR and 3 dB of each harmonic
     - ``make looptone`` (transistor record at every corner and both ranges, and the model on the same record with its noise off); ``dacq`` with the real first integrator
     - Open: DAC1's charge per pulse into the real first integrator is measured (``dacq`` now drives it) and the model takes its value at midscale; the whole loop on transistors of d8ec555 reads 78.9 / 78.5 dB at tt, 80.3 / 84.5 at ss_cold and 74.9 / 78.2 at ff_hot (5 / 50 uA), HD2 at or under -82.4 dBc but HD3 -77.2 dBc at ff_hot in the 5 uA range, and the model on the same record (CI run of 93ccb77) reads 2.4 to 6.7 dB high in the 5 uA range and 1.3 to 2.4 dB low in the 50 uA range. The charge also grows with the input (3.4 to 4.6 fC over the full scale), which a model that took it read 2 to 12 dB low; the dump fixes that remove it are not landed (design notes, DAC1 transition charge into the real integrator; Dump node off VCM)
   * - W16
     - OTA1's gain has little margin at ff_hot: read with S2 held at VCM through the pin side of the VCM source, 60.86 dB at ff_hot, 63.03 at tt and 64.74 at ss_cold on d3cd15c (the bench's 10 Hz figure, with S2 free, read 61.66, 63.39 and 64.95 dB)
     - moderate
     - 3 dB of margin on the gain read with S2 held: OTA1 at k=8.4 with a tail of 43 per k and 4.6 pF of compensation
     - ``ota1`` (S2 held by a source returned to the pin side of the VCM source, OTA2 closed on its own input)
     - Done: 65.81, 67.52 and 63.61 dB at tt, ss_cold and ff_hot (``signoff sim ota1`` on c392ea8); 62.68 dB at ss, 125 C, 3.0 V with low res and cap, over the 60 dB row; supply current 0.274 mA at tt
   * - W13
     - DAC1 dumps 5 uA into VCM while b = 0, and VCM is the reference of both OTAs and the comparator, so the loop's distortion moves with the VCM source impedance
     - serious
     - The dumped currents go to a node of their own held at the summing-node voltage; the VCM source impedance is stated and the tone run at both ends
     - ``dacq`` with the real integrator; ``wakeup``; ``make looptone``
     - Open: a holder at VCM (24 uA) and one that follows S1 (6.4 uA) were built on branches and not landed, the first for the supply current and the charge that still follows the input, the second for a DAC1 current of 16 to 48 uA while RSTN is low (design notes, Dump node off VCM)
   * - W19
     - Moving DAC1's dump off VCM can stop the start, because a holder biased from the DAC tap has no bias during the ramp
     - moderate
     - DAC1 steered into VCM while RSTN is low, or a dump path that needs no bias
     - ``wakeup`` and the start-up row with the new node
     - Open with W13: both holders steered DAC1 into VCM while RSTN was low; the first kept the wake-up (2.97 to 3.35 us at tt) and start-up unchanged
   * - W22
     - With 10 pF at IIN and the 8 us hold, 0.05 FS reads low at tt in both ranges: only IIN charges the pin to 2.7 V
     - serious
     - State the longer RSTN hold
     - review run outside the benches
     - Open (dc_error_low)
