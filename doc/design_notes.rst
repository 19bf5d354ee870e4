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

Wake-up and the IREF pin
------------------------

Every bias taps the DAC gate line, so the DAC Wilson sets how soon the modulator
can run after power-up. The ``wakeup`` bench ramps VDDA and IREF from 0 V in 4 us
with RSTN and CLK held low. It measures the wake-up time from the end of the ramp
to the last moment at which any of these is outside its tolerance:

- DAC1, read as the current that RSTN dumps into VCM, within 0.1 % of its final value
- ib, vbp, vbpc, vbnc and vbn, each within 1 mV of its final value
- the centring sink current, within 1 % of its final value

Final values are the means over the last 2 us of the run, which ends 36 us after
the ramp. The bench gives no figure if that window itself moves by more than a
quarter of a tolerance.

A kick in the DAC leaf shortens the wake-up. While RSTN is low, a sense pfet whose
gate is on the input unit's drain (1/8 of a unit) is compared with a tap of the
gate line (1/24 of a unit) through an nfet mirror. While the sense branch carries
less than three times the tap current, a NOR of that comparison and RSTN turns on
an nfet (W=0.42 L=1) that pulls IREF down. The kick stops 35 to 45 mV before the
input unit's drain reaches balance, and the Wilson settles the rest by itself.
With RSTN high both branches are open and the kick gate is held at VSS. The
start-up devices then carry at most 46 pA each (ff_hot, operating point). With
the devices removed, rout_dac_pct and the DAC current at the operating point are
unchanged to six digits, and dac_phase_margin is 0.10 to 0.15 degrees lower,
which is the share of their gate capacitance.

The IREF pin sits at VDDA less the VSG of a unit and of the output cascode. Wide
cascodes (W=160 L=1) lift it by about 100 mV, and a 6 pF MIM from IREF to VSS
restores the DAC loop margin that their higher transconductance took.

=========  ===================  ==================  ==================  ===================
Corner     Wake-up, first cut   Wake-up now         IREF pin, first     DAC loop margin,
           (us)                 (us)                cut / now (V)       first cut / now
=========  ===================  ==================  ==================  ===================
tt         10.3                 3.4                 0.94 / 1.06         57.9 / 58.7 deg
ss_cold    13.2                 4.6                 0.35 / 0.45         58.1 / 57.9 deg
ff_hot     7.5                  3.5                 1.63 / 1.77         58.6 / 60.0 deg
=========  ===================  ==================  ==================  ===================

A 1 us ramp gives 5.4, 5.4 and 4.4 us at tt, ss_cold and ff_hot. With IREF drawn
by a kit nfet sink (W=4 L=8, gate at 1.252 V ramped with VDDA) the figures are 4.4,
5.9 and 2.8 us, and 6.2 us at ss_cold with a 1 us ramp. The VDDA current peaks at
0.85, 0.90 and 0.54 mA during the kick. We therefore hold RSTN low for 8 us after
VDDA and IREF are valid, and every bench that ramps the supply releases RSTN 8 us
after the end of the ramp.

The pin stays below 0.5 V at ss_cold, so we show the kit sink instead. At ss_cold
the sink draws 4.24 uA at a pin voltage of 0.47 V, within 0.5 % of its current at
0.55 V, and the dc bench holds its error with it (``dc`` with ``sink=1``).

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
   At 0.7 FS and above, V2 reached the rails in the dc runs at tt (0.03 V at
   0.8 FS) and the 64-clock error grew to 0.7 to 1.1 %FS. This was the slow
   wake-up of the DAC (next note), not an overload of the loop. With RSTN released
   after the wake-up, V2 stays between 0.85 and 1.50 V from 0.7 to 0.8 FS and the
   error is 0.10 %FS or less. At 0.1 FS in the 5 uA range the loop's own start
   from reset still rails V2 for about 15 us (0.80 %FS). The model will set the
   usable input range and the state scaling.

Wake-up slower than the RSTN release
   In the dc run at 0.75 FS and tt, the IREF pin fell from 1.7 V to 0.94 V
   between 4 and 13 us, and RSTN was released at 6 us, so V1 and V2 ran to their
   rails for about 40 clocks. The 4 us supply ramp drags IREF up through the 24 pF
   loop capacitor faster than IREF can pull it down. At the end of the ramp the
   output cascode is cut off and the gate line is held by the displacement
   current of the capacitor, so the capacitor recharges with half of IREF at about
   0.1 V/us. The ``wakeup`` bench read 10.3, 13.2 and 7.5 us at tt, ss_cold and
   ff_hot. The IREF capacitor alone gave 6.8, 10.5 and 3.4 us (with the L=0.5
   cascodes of the time), and the kick brings the time to 3.4, 4.6 and 3.5 us. With
   the release at 12 us, the dc run at 0.75 FS keeps V2 between 0.85 and 1.50 V at
   tt and reads 0.10 %FS or less in both ranges.

IREF pin too low for a kit sink
   The pin sat at 0.35 V at ss_cold with W=20 L=1 cascodes. A kit nfet sink of
   W=4 L=8 at 5 uA gives 4.28 uA at 0.7 V, 4.19 uA at 0.4 V and 3.53 uA at 0.2 V
   at ss_cold, so it leaves saturation near that pin voltage. Cascodes of W=80
   L=0.5 lifted the pin to 0.52 V and W=160 L=0.5 to 0.55 V (``wakeup`` bench,
   iref_v), helped by the lower threshold of the short channel. Those short
   cascodes were dropped again (next note), and W=160 L=1 gives 0.45 V.

Short cascodes made the DAC charge depend on the pattern
   With L=0.5 cascodes the charge lost per DAC1 pulse differed by 0.23 fC between
   the 0101 and 0011 patterns at tt, against 0.065 fC in the first cut (``dacq``
   bench). The spread was the same for W=40, 80 and 160, and 0.17 fC for W=320
   L=0.8, so it follows the channel length. The output cascode of a short channel
   lets the DAC current follow the S1 voltage at each transition, and the slow
   Wilson loop carries that error into the next clocks. With W=160 L=1 the spread is
   0.054 fC.

DAC loop margin lost to the stronger cascodes
   With W=80 or W=160 L=0.5 cascodes, the DAC loop crossed over at 158 kHz instead
   of 140 kHz and the margin fell from 57.9 to 55.0 and 54.6 degrees at tt
   (``loops`` bench). A larger loop capacitor helps little (30 pF gave 55.6
   degrees). A 4 pF MIM from IREF to VSS gave 58.3 degrees. With the W=160 L=1
   cascodes and 6 pF, the margin is 57.9 degrees or more at every corner.

Kick stopped by a reference from the bias block
   The first kick compared the sense pfet with an nfet mirrored from ib. The
   ratio of the two changed with the corner, and at ss_cold the kick stopped with
   the input unit's drain 130 mV above balance, from where the Wilson took 3 us
   more (6.5 us in all). The reference is now a tap of the gate line through a
   matched nfet mirror, which gave 4.9 us.

Balance point of the kick sense moves over the corners
   With L=0.5 cascodes at different drain voltages, the input unit's drain sat
   21 mV below the gate line at ss_cold, 4 mV below at tt and 19 mV above at ff_hot
   when the Wilson was balanced. A 2:1 sense ratio trips 30 mV above the gate line
   at ff_hot, only 11 mV from that balance, which mismatch could close while RSTN
   is low. The 3:1 ratio left 29 mV (about 11 sigma). With the L=1 cascodes the
   balance moves only from -6 to +4 mV, and the 3:1 ratio is kept.

Proportional kick too slow to start
   A kick current mirrored from the difference of the sense and reference currents
   (gain 40 into a W=40 L=4 nfet) charged its own gate with about 0.1 uA, started
   late and then ran to 40 uA. It gave 5.9 us at ss_cold. The NOR-driven kick
   replaced it.

Kick strength against supply surge
   With the 2:1 sense, a W=0.42 L=8 kick (about 10 uA) left 5.9 us at ss_cold, and
   W=1 L=1 gave 3.5 us but drove the gate line low enough that the biases drew
   1.7 mA from VDDA for 0.5 us. With the 3:1 sense, W=0.42 L=1 gave 4.4 us with a
   peak of 1.35 mA, and 0.90 mA once the IREF capacitor was in (``wakeup`` bench).

Timestep too small before the first clock
   After the release moved to 12 us, the dc runs at level 0 (tt in the 5 uA range,
   ss_cold in the 50 uA range) stopped at 10.25 us with "timestep too small". With
   the loop quiet under RSTN, ngspice took steps of exactly 2 ns, and the last
   accepted point fell 0.65 as short of the first clock breakpoint. The dc bench
   limits the step to 1.999 ns.

DAC gain drift from the short cascodes
   With L=0.5 cascodes the DAC gain moved by 0.040 % from -40 to 125 C at ss_cold
   instead of 0.011 % (operating points of the DAC alone), and the mirror-path
   drift (``mirrors`` bench, drift_pct) rose from 0.297 % to 0.326 % at ss_cold,
   over the 0.3 % stretch figure. With W=160 L=1 the DAC gain moves by 0.010 %.
