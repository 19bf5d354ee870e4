Design notes
============

These notes keep each design failure met while building the first transistor-level
cut, with its cause and the fix. Figures come from ``signoff sim`` runs of the named
bench on the schematic netlists, unless a note says otherwise.

S1 window and VCM
-----------------

We measured the unit devices first (bench ``devices``, 5 uA in a diode):

============  ===============================  ================================
Corner        VGS, N unit W=48 L=20 (V)        VSG, P unit W=96 L=20 (V)
============  ===============================  ================================
tt            0.986                            1.260
ss_cold       1.059                            1.387
ff_hot        0.884                            1.092
============  ===============================  ================================

With VCM at 1.35 V and P units of W=48 L=20 (VSG 1.48 V at ss_cold), the DAC output
could not reach 1.35 V plus the switch drop and window at 3.0 V. We set VCM to
1.30 V and doubled the P unit width. The ``mirrors`` bench now finds the S1 window
directly, as the S1 voltages where the full-scale output has fallen by 0.3 %:

============  ==============  ==============  ====================================
Corner        Lower edge (V)  Upper edge (V)  Margin beyond VCM +- 50 mV (mV)
============  ==============  ==============  ====================================
tt            0.988           2.006           262 low, 655 high
ss_cold       1.060           1.580           190 low, 230 high
ff_hot        0.889           2.466           361 low, 1116 high
============  ==============  ==============  ====================================

About 140 mV on each side at ss_cold is more than the 50 mV margin that we need.
It can still be spent on overdrive when the unit sizes are frozen after the noise
and mismatch runs at every corner.

Failures and fixes
------------------

Kit diode spoils the operating point
   The clamp from H to VDDA was first ``diode_pd2nw_05v5``. Its model carries a
   600 pOhm series resistance, and the operating point then broke KCL at H by
   0.7 uA (the output carried 2.52 uA for 1.83 uA in). The clamp is now the drain
   junction of a pfet held off, with its gate, source and n-well on VDDA.

Clamp too small for overload
   With a 8 um^2 drain junction the overload run (``make overload``) took IIN to
   VDDA + 0.87 V at tt. A 100 um^2 junction gives VDDA + 0.76 V at tt. At ss_cold
   it still reaches VDDA + 0.90 V, which stays open.

Low-range Wilson loop margin
   With the loop capacitor switched out in the 5 uA range, the phase margin was 51
   degrees at tt. A fixed 3.9 pF from H to G (about 0.65 of two mirror gates) gave
   59 degrees with the bench's 1 pF source, but only 55.4 degrees with a 0.1 pF
   source. A fixed 5.8 pF now serves both ranges, and the switched 7.2 pF adds to it
   in the 50 uA range. The low-range margin is 57.8 degrees or more from 0.1 pF to
   10 pF of source capacitance at every corner.

DAC Wilson loop margin
   The DAC loop had 14 degrees, since its gate line also carries both taps. A
   7.2 pF capacitor from IREF to the gate line gave 51 degrees and 16 pF gave 56.
   We use 24 pF, which gives 57.9 degrees at tt. The margin grows slowly with the
   capacitor beyond that, so a further pole limits it.

Noise totals read as rms
   ngspice writes the integrated noise in rms volts unless ``sqrnoise`` is set, so
   the summation squared nothing and printed 1.7e7 pA. The noise bench now sets
   ``sqrnoise`` and the totals are in A^2.

Zero-input pin current
   At zero input the 100 MOhm source resistance draws about 50 pA out of IIN. The
   measurement refused every negative pin current, so the startup rows gave no
   figure. It now accepts down to -0.1 % of full scale and refuses beyond that,
   which still catches a reversed current probe.

OTA1 transconductance at ff_hot
   At 125 C the input pfets reach a gm/ID of only 14 to 15, so a 100 uA tail gave
   at most 0.73 mS. OTA1 now has a 120 uA tail and 20 uA per folding branch, still
   160 uA in all, and gives 0.83 mS at ff_hot.

OTA1 phase margin
   The first cut had 14 degrees at an 83 MHz crossover. Shorter P mirror devices,
   a narrower input pair and 3 pF at V1 bring the crossover to 33 to 40 MHz and the
   margin to 63 degrees or more.

OTA2 phase margin
   OTA2 had 46 degrees at 57 to 82 MHz. 0.4 pF at V2 gives 66 degrees or more.

Folding sink current at ff_hot
   The pfet that feeds the sink reference sees a larger drain voltage than the tail
   diode, so its current rose by 19 % at ff_hot. A pfet cascode on vbpc holds the
   branches at 16 to 20 uA.

Comparator hysteresis
   The SR latch loaded the StrongARM outputs with a state-dependent capacitance and
   gave more than 10 mV of hysteresis. Equal inverters now buffer both outputs into
   a NOR latch.

Comparator decisions with a strong tail
   A W=4 L=0.5 tail decided in under 1 ns, which the transient step did not
   resolve, and some decisions came out wrong. A W=1 L=1 tail gives 2.5 ns and less
   kickback.

Solver tolerance on a 1 mV decision
   At the default reltol the +1 mV decision after -300 mV came out wrong, because
   the tolerance exceeds the imbalance that the latch starts from. The ``edges``
   bench sets ``reltol=1e-4``.

Loop delay too long
   The first RC delay gave 53 ns at tt and 61 ns at ss_cold. A shorter resistor
   (140 um) gives 36 to 45 ns over the corners.

Steering overlap too short
   The make-before-break overlap was 0.79 ns. Feedback inverters of L=2 give about
   2 ns with both gates low at every edge.

Trapezoidal ringing in the charge bench
   With trapezoidal integration the S1 source current rang by +-56 nA between
   timepoints, and every clock breakpoint added about 0.1 fC of random error to the
   charge per transition (one case read -0.08 fC against a converged -0.57 fC). The
   ``dacq`` bench uses Gear integration with ``reltol=1e-5``, which converges to
   about 0.03 fC.

Integrator swing near the ends of the range
   At 0.7 FS and above, V2 reaches the rails in the dc runs at tt (0.03 V at
   0.8 FS) and the 64-clock error grows to 0.7 to 1.1 %FS. This is the overload
   of a second-order loop as its input nears the DAC levels, made worse by the
   one-sided NRZ DAC. It is not fixed yet. The model will set the usable input
   range and the state scaling.

Range ratio leakage at ff_hot
   At ff_hot the nominal range ratio was off by 0.54 % and the 30-sample ratio
   reached 1.61 % at 3 sigma (``mirrors``, ff_hot). Each off gate switch (W=2
   L=0.5) leaked 0.41 nA off the gate line, which the output cascode supplied, and
   in the 5 uA range each off unit drew 0.56 nA out of IIN through its cascode,
   since its mirror device leaks at zero gate voltage. The gate switches and
   pull-downs are now W=1 L=4. A pfet switch (W=20 L=1, gate on the inverted range
   pin) joins the cascodes of units 1 to 9 to H in the 50 uA range only, and a
   W=1 L=4 nfet pulls their node low in the 5 uA range, so each off unit leaks
   through two off devices in series. The nominal ratio error is now 0.093 % at
   ff_hot (0.033 % tt, 0.019 % ss_cold) and the 30-sample figure at ff_hot is
   1.02 % (``mirrors``, ``--samples 30``). The switch drop lowers the drains of
   units 1 to 9 by about 0.1 V at full scale, which is what the tt figure shows.
