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

Integrator swing
----------------

The ``swing`` bench closes each integrator at DC through a source from its output
to its summing node and sweeps that source, with DAC1 on S1 at 0.37 FS. Each end
of the swing is the output voltage at which the summing node has left its value
at output = VCM by 1 mV (``signoff sim swing`` at the three corners):

============  ==============  ==============  ==============  ==============
Corner        V1 low (V)      V1 high (V)     V2 low (V)      V2 high (V)
============  ==============  ==============  ==============  ==============
tt            0.403           2.687           0.338           2.972
ss_cold       0.321           2.609           0.274           2.734
ff_hot        0.526           2.415           0.441           3.181
============  ==============  ==============  ==============  ==============

The loop-room rows hold V1 between 0.58 and 2.37 V and V2 between 0.49 and
2.68 V, which is the worst corner's swing with 50 mV to spare at each end. The
V1 floor near 0.65 V that earlier dc runs showed was not the OTA's limit but V1
parked after stale DAC pulses, with S1 still within 1 mV of VCM.

Range mirror distortion
-----------------------

The ``tone`` bench drives the range mirror alone with the specification's tone
(2 kHz, -6 dBFS about midscale) through the 100 MOhm Norton source, holds S1 at
1.30 V and takes the harmonics of the S1 current over the second tone period, with
Gear integration and ``reltol=1e-6``. It covers both ranges at 0.1 pF and 10 pF of
source capacitance and prints the worst HD2 and HD3. A known sine on the same time
grid reads below -160 dBc, and halving the time step or measuring a later period
moves the figures by 0.12 dB at most (ff_hot). One corner takes about 8 s.

The charge on the moving nodes is the mirror's error current,
C_G dV_G/dt - Cf (1 + 1/N) dVGS4/dt - ((C_H + C_source)/N) dV_H/dt, and the
first cut left it uncancelled. The design now removes the source term and nulls
the rest:

* A regulated common gate (pfet W=80 L=1, its gate driven by an nfet follower and
  a common-source stage) holds IIN at about 2.7 V (2.85 V at ss_cold). IIN moves
  by 1.6 mV peak to peak over the tone, against 260 mV on H, so neither the source
  capacitance nor the 100 MOhm carry a curved current.
* The cascode has the W/L of the mirror device (W=4.8 L=2), so VGS4 follows V_G
  in shape over the corners and a fixed Cf can null the charge.
* Cf is an accumulation-mode pfet (gate on H, n-well on G), whose capacitance
  follows the gate capacitance over the corners better than a MIM. In the 50 uA
  range the switched part mixes pfet and MIM, because the null moved by -10 %
  from ss_cold to ff_hot with pfet alone and by +12 % with MIM alone.
* 45 kOhm in series with the fixed Cf turns its right-half-plane zero into a
  lead, which the low-range loop needs once H no longer carries the source
  capacitance.

HD2 and HD3 in dBc per case (``tone``):

==========  =======  ===========  ===========  ===========  ===========
Attempt     Corner   5 uA, 0.1p   5 uA, 10p    50 uA, 0.1p  50 uA, 10p
==========  =======  ===========  ===========  ===========  ===========
first cut   tt       -61.6/-72.6  -51.9/-63.3  -66.8/-81.3  -70.8/-87.4
first cut   ss_cold  -62.8/-73.8  -53.8/-65.2  -70.3/-85.9  -75.2/-95.5
first cut   ff_hot   -59.3/-70.2  -49.5/-60.8  -63.9/-77.9  -67.6/-83.2
2           tt       -96.4/-118   -90.9/-99.8  -89.0/-115   -89.3/-112
2           ss_cold  -93.1/-111   -91.2/-102   -100.2/-100  -101.1/-99.8
2           ff_hot   -103.4/-107  -87.9/-95.9  -86.9/-107   -87.5/-106
3           tt       -95.9/-117   -91.0/-100   -96.0/-102   -97.4/-102
3           ss_cold  -92.8/-110   -91.1/-102   -90.5/-96.1  -90.5/-96.0
3           ff_hot   -105.4/-107  -88.2/-96.1  -90.0/-98.2  -90.9/-98.0
==========  =======  ===========  ===========  ===========  ===========

* First cut: the circuit as landed, Cf of 5.8 pF plus 7.2 pF switched (MIM). The
  ss_cold row was run with the first-cut mirror and an ideal 1.0 V on the bias
  tap, which the first-cut mirror does not use.
* Attempt 1 was exploratory and is not in the table. A deck drove H from an ideal
  current source and swept a MIM Cf on the first-cut units. The null reached
  -85 dBc at tt and ss_cold in the 5 uA range but only -75.5 dBc at ff_hot, and
  in the 50 uA range it moved by about 15 % of Cf between the corners. Both led
  to attempt 2, and the ff_hot floor led to the floating-node note below.
* Attempt 2: input stage, matched cascode and the pfet and MIM Cf, without the
  series resistor. The low-range Wilson margin fell to 53.5 degrees (``loops``,
  tt), below the 55 degree row.
* Attempt 3 (current): as 2 with the 45 kOhm lead resistor and the switched MIM
  at 65 um instead of 64 um. The 50 uA null is narrow, since a MIM side of 60 or
  68 um gives -76 or -80 dBc at the worst corner. The low-range 10 pF case at
  ff_hot is limited by the 1.6 mV left on IIN.

Loop margins of attempt 3 (``loops``, worst over 0.1 to 10 pF and 0.25 to 1 FS):

==========  ===============  ===============  ================
Corner      5 uA range       50 uA range      Input stage
==========  ===============  ===============  ================
tt          68.1             81.7             71.2
ss_cold     72.5             81.1             74.6
ff_hot      64.9             83.1             67.3
==========  ===============  ===============  ================

The input stage adds 1.8 uA from VDDA (three 0.6 uA branches off the bias line)
and 2.3 pA to the in-band noise estimate (``noise``, tt, mirror still 126 pA).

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
the sink, its gate fixed at 1.252 V, draws 4.24 uA at a pin voltage of 0.47 V,
within 0.5 % of its current at 0.55 V, and the dc bench holds its error with it
(``dc`` with ``sink=1``). A sink whose gate comes from a matched diode, as a user
builds it, does not hold its diode's current within 0.5 % at the ss_cold pin
voltage (a review run outside the benches); its error is a gain error of the
reading, since the full scale is the pin current.

Crossings
---------

``crossings/crossings.toml`` includes the sign-off configuration and adds six
corners: ss at -40 C and 3.0 V with typical passives (ss_cold_rc_typ); ff at
125 C and 3.0 V (ff_hot_low_vdd); ss with low res and cap at -40 C and 125 C
(ss_rc_low_cold, ss_rc_low_hot); ff at 3.6 V with high res and cap at -40 C and
125 C (ff_rc_high_cold, ff_rc_high_hot). ``make crossings`` runs the shortest
bench of each block there with ``signoff sim``, outside CI.

A first pass on the first-cut netlists met every row at all six crossings except
startup at ss_rc_low_cold (2.28 %FS), which was the slow DAC wake-up (finding
W1). The tables hold every bench at every crossing, each one ``signoff sim
crossings/crossings.toml`` run as ``make crossings`` makes it, with the extracted
unit array. The runs are on commit b11e8ab (the loop delay on its gate capacitor)
or later, except loops, mirrors and tone, which hold no comparator and ran on
31b3431, the commit before the delay changed.

===============  ============  =======  =======  =======  =========  ==============  ================
Crossing         OTA1 gain,    OTA2 PM  Wake-up  tr (ns)  Mirror     Loops, 5 uA /   Mirrors: ratio
                 PM (dB, deg)  (deg)    (us)              HD2 (dBc)  50 uA / DAC     error (%), S1
                                                                     (deg)           window (V)
===============  ============  =======  =======  =======  =========  ==============  ================
ss_cold_rc_typ   64.0, 66.9    66.7     3.99     40.3     -84.1      69.8/80.1/57.5  0.013, 1.07-1.60
ff_hot_low_vdd   61.6, 65.0    66.1     3.04     37.9     -85.0      64.9/80.5/60.0  0.037, 0.91-1.89
ss_rc_low_cold   62.9, 65.0    64.8     3.34     35.7     -77.2      67.6/79.7/57.2  0.013, 1.07-1.60
ss_rc_low_hot    60.8, 64.8    65.3     3.19     39.0     -84.6      64.4/80.5/59.8  0.036, 0.95-1.81
ff_rc_high_cold  66.0, 65.8    66.5     2.29     40.6     -93.9      72.9/80.8/57.7  0.014, 1.04-2.29
ff_rc_high_hot   63.5, 66.4    67.5     4.70     44.4     -72.0      68.0/81.5/60.5  0.037, 0.91-2.49
===============  ============  =======  =======  =======  =========  ==============  ================

The Wilson output rows hold with 0.0028 % at worst. The whole modulator on the dc
bench runs every case of the dc rows at each crossing (22 runs), and the swing
bench gives where each summing node leaves its centre:

===============  ===========  =============  ==================  ===========  ===========
Crossing         dc error,    dc error,      V2 highest at 0.02  V1 swing     V2 swing
                 0 to 0.95    0.02 and 0.05  and 0.05 FS; V2     (V)          (V)
                 FS (%FS)     FS (%FS)       lowest at 0.95 (V)
===============  ===========  =============  ==================  ===========  ===========
ss_cold_rc_typ   0.30         1.94           3.04; 1.08          0.33-2.58    0.27-2.73
ff_hot_low_vdd   0.24         1.16           2.75; 0.94          0.53-2.30    0.43-2.56
ss_rc_low_cold   0.35         1.94           3.04; 0.78          0.35-2.53    0.27-2.73
ss_rc_low_hot    1.02         1.94           3.04; 0.21          0.54-2.26    0.44-2.55
ff_rc_high_cold  0.37         4.93           3.65; 1.17          0.31-3.14    0.28-3.36
ff_rc_high_hot   0.14         1.94           3.23; 1.18          0.50-2.75    0.44-3.18
===============  ===========  =============  ==================  ===========  ===========

The dc error at 0.02 FS is the level itself at every crossing, as at the corners,
since the 64-clock window holds no 1 there. What the crossings show:

* The loop delay holds 35.7 to 44.4 ns (below).
* HD2 of the range mirror misses its -80 dBc budget at ff_rc_high_hot (-72.0 dBc)
  and ss_rc_low_cold (-77.2 dBc) in the 50 uA range (finding I1). The model at
  those two crossings, taking the mirror's charge from its own decks there, reads
  70.1 dB (50 uA) and 74.2 dB (5 uA) at ff_rc_high_hot and 73.2 and 74.5 dB at
  ss_rc_low_cold, so the first misses the 72 dB of sndr_high (pending
  input-hd2-crossings).
* After the release at 0.02 FS V2 climbs to 2.75 to 3.65 V at every crossing, the
  same light-load wake as at the corners (pending room_v2_high), and at
  ff_rc_high_cold 0.05 FS in the 50 uA range reads 4.93 %FS as ss_cold does
  (pending dc_error_low).
* At ss_rc_low_hot, low R2 and C2 enlarge V2's excursion near full scale, and V2
  falls to 0.21 V after the release at 0.95 FS in the 50 uA range, under its
  0.49 V bound (pending crossing-room-top-v2); that crossing's 0.95 FS reads 1.02
  %FS in the 5 uA range.
* ss_rc_low_hot also has the lowest V1 top (2.26 V) and V2 top (2.55 V) of all,
  and the highest V1 bottom (0.54 V), so the loop room rows now take their bounds
  from it (finding W18): V1 from 0.60 to 2.20 V and V2 up to 2.49 V. V2's bottom
  bound stays at 0.49 V, set by ff_hot and ff_rc_high_hot (0.44 V).
* OTA1's gain reads 60.8 dB at ss_rc_low_hot, 0.8 dB over its row.

Loop delay
   The first delay discharged a 9 by 9 um MIM capacitor through 140 kOhm of
   res_high_po, and an inverter with a strong nfet tripped near the nfet
   threshold. Over the three corners the threshold's shift moved against R and C,
   but the kit moves the MIM with the poly resistor in its rc corners, so at the
   crossings the two added: tr read 27.8 ns at ss_rc_low_cold and 58.3 ns at
   ff_rc_high_hot, outside the 30 to 50 ns that the loop and the release flop
   were planned for. The passives alone, from decks of the resistor and the
   capacitors at the corners and crossings (not kept in the repository):

   =========================================  ========  ========  ========  =======
   Element                                    Lowest    Typical   Highest   Spread
   =========================================  ========  ========  ========  =======
   res_high_po, 0.35 by 140 um (kOhm)         112.4     140.3     175.3     1.56
   cap_mim_m3_1, 9 by 9 um (fF)               146       167       191       1.31
   nfet_g5v0d10v5 gate, 10 by 10 um (fF)      287       289       290       1.01
   =========================================  ========  ========  ========  =======

   R times C with the MIM spreads by 2.04 between its ends against 50/30 for the
   window, so no trip point can hold the window with a MIM. The timing capacitor
   is now an nfet gate (W=10 L=7, about 200 fF, in inversion down to the trip
   point) on 0.35 by 138 um of res_high_po, and a trip inverter of long devices
   (nfet W=0.42 L=4, pfet W=0.7 L=4) switches at 0.34 to 0.38 of VDDA at every
   corner, so tr follows R alone. tr now reads 38.8 ns at tt, 44.5 ns at ss_cold
   and 35.4 ns at ff_hot (``make edges``, 39.2, 44.6 and 35.7 ns before) and
   35.7 to 44.4 ns at the crossings. The StrongARM's decision, the overlap of the
   steering gates and the reset state are unchanged, and the comparator draws
   -0.8 to +0.3 uA more than before.

   Two sizings failed on the way. A trip pfet of 1.2 um let the trip fraction
   follow the threshold shift (0.38 at ss, 0.43 at ff), so the delay alone spanned
   34.4 to 46.7 ns; at 0.7 um the fraction stays within 0.34 to 0.38. A 290 fF
   gate added 0.6 to 0.8 uA of supply current, because the ramp is recharged from
   near 0 V every clock; 200 fF with the longer resistor does not.

   Note that the kit's g5v0d10v5 models keep the gate oxide thickness fixed over
   ss and ff, so the gate's 1 % spread is the model's. An oxide tolerance of a few
   percent adds to tr's spread, against about 5 ns of room at each end of the
   window. An estimate of tr's mismatch from 20 seeded runs of the delay alone (a
   deck not kept) gave 0.22 ns sigma at ss_cold and 0.14 ns at ff_hot.

   The model's SNDR moved by 0.3 dB or less at each corner with the new tr (Real-
   number model, below). The whole loop on transistors was not run with the
   specification's tone on this change, because that record (4096 clocks at
   reltol 1e-4) is still to be built as a target of its own. One dc run at tt,
   0.37 FS in the 5 uA range, was plotted after the change: S1 and S2 stay at VCM,
   V1 between 1.09 and 1.41 V and V2 between 1.25 and 1.40 V from the first clock
   after the release, and it reads 0.004 %FS. The wake-up is unchanged (2.97,
   4.64 and 3.42 us at tt, ss_cold and ff_hot, ``wakeup``).

Review of the input stage
-------------------------

The input stage and the charge null were reviewed against the specification
alone, with simulations of the netlists as they stood. Each finding is in the
review table with its status. Two were mended here:

* The switch that joins the nine switched units to H had its n-well on VDDA, so
  body effect shut it at light load (gain 6.15, 3.15, 1.92 and 1.19 at 0.002,
  0.005, 0.01 and 0.02 FS, 50 uA range, ff_hot). Its n-well is now on H. HD2
  stays at or under -86 dBc at every corner and the nominal ratio error at
  ff_hot is 0.037 % (``tone`` and ``mirrors``).
* The review ran ``tone`` at crossings of passives against process, which a
  crossings configuration now holds (``make crossings``).

The other findings stay open in ``signoff/pending`` with their figures: the
charge null of the 50 uA range mixes MIM and gate oxide and reads -71.4 dBc at
ff, 125 C, 3.6 V with high capacitors; the input loop has 17 degrees of margin at
0.01 FS with 10 pF; and the drive capacitor returned to VDDA couples VDDA into the
output with 37 uA/V at 1 MHz.

A fourth attempt built every loop capacitor from nfets, filtered the input
stage's bias and let the amplifier's tail follow the input current. It held HD2
at -92.4 dBc (tt) and -94.7 dBc (ss, -40 C, 3.0 V, typical passives), and cut
the supply coupling to 0.33 uA/V at 1 MHz (0.45 at the same crossing). It was
taken back, because the OTA cascode bias lines (vbpc, vbnc) then settled to 1 mV
only 11.9 us after the ramp at ss_cold (``wakeup``), beyond the 8 us for which
RSTN is held. The cause is not found yet, and the rows were not run again on it.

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

Range ratio leakage at ff_hot
   At ff_hot the nominal range ratio was off by 0.54 % and the 30-sample ratio
   reached 1.61 % at 3 sigma (``mirrors``, ff_hot). Each off gate switch (W=2
   L=0.5) leaked 0.41 nA off the gate line, which the output cascode supplied, and
   in the 5 uA range each off unit drew 0.56 nA out of IIN through its cascode,
   since its mirror device leaks at zero gate voltage. The gate switches and
   pull-downs are now W=1 L=4. A pfet switch (W=20 L=1, gate on the inverted range
   pin) joins the cascodes of units 1 to 9 to H in the 50 uA range only, and a
   W=1 L=4 nfet pulls their node low in the 5 uA range, so each off unit leaks
   through two off devices in series. The nominal ratio error became 0.093 % at
   ff_hot (0.033 % tt, 0.019 % ss_cold) and the 30-sample figure at ff_hot 1.02 %
   (``mirrors``, ``--samples 30``). The switch drop lowers the drains of units 1
   to 9 by about 0.1 V at full scale, which is what the tt figure shows. With the
   input stage and the shorter cascode the nominal errors are 0.058 % (ff_hot),
   0.026 % (tt) and 0.015 % (ss_cold), and 30 samples give 0.99 %, 1.22 % and
   1.52 % at 3 sigma.

Floating loop capacitor node in the 5 uA range
   The switched loop capacitor hung from H on a node that only an off nfet joined
   to G in the 5 uA range. At ff_hot that switch leaked, the node drifted with a
   time constant of several ms and fed a signal-dependent current into G, which
   set a floor of about -75 dBc at 2 kHz and -83 dBc at 200 Hz (exploratory
   ideal-drive deck, ff_hot). The switched part is now shorted onto G in the
   5 uA range and joined to H by a pfet in the 50 uA range, so no node floats.

MIM loop capacitor against gate capacitance
   With a MIM Cf the 50 uA null needed 8210 um^2 at ss_cold and 9181 um^2 at
   ff_hot, since the MIM corners move by +11.5 % and -11 % while the charge to be
   cancelled moves by only about +6 % and -5.5 %. An accumulation-mode pfet alone
   moved the other way (-10 %). The 50 uA part now mixes both, which holds the
   null within about 2 % over the three corners (``tone``). The areas come from
   the exploratory deck with an ideal current into H.

Low-range Wilson margin with a quiet H
   Once the input stage took the source capacitance off H, the 5 uA loop crossed
   over at 0.7 MHz with 53.5 degrees (``loops``, tt), because the path from G
   through Cf back to H opposes M1 and adds a right-half-plane zero. A capacitor
   from H to ground helped (61.7 degrees with 1 pF) but takes from the charge
   null. 45 kOhm of res_high_po in series with the fixed Cf gives 64.9 degrees or
   more at every corner and leaves the charge at 2 kHz unchanged.

Input stage start-up
   With its compensation returned to ground, the common-gate drive sat near 0 V
   until the bias line settled and then rose at the 0.6 uA load current, so IIN
   reached its level only 16 us after the supply ramp and the dc run at tt read
   0.56 %FS. Returned to VDDA, the drive rises with the supply, IIN overshoots to
   VDDA + 0.4 V until the bias arrives and the mirror output has settled 7 us after
   the ramp. The dc run at tt now reads 0.27 %FS (0.08 %FS with RSTN released at
   20 us). The first-cut mirror only began to conduct about 8 us after the ramp,
   which hid the slow DAC wake-up at 0.37 FS. The new input stage passes the input
   at once, so the loop now overloads from the release at 6 us until the DAC
   settles near 12 us, as the review of the first circuit predicted at 0.75 FS.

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

Unit array layout
-----------------

The eleven N units and the DAC's P units are drawn as one leaf cell,
``unit_array``, by ``layout/unit_array.tcl`` from the kit's Magic device
generators (``make layout``). Every unit is split into two halves. The bottom N
row holds half a of each unit and the top N row holds half b, turned by 180
degrees about the array centre, so every N unit has its centroid at that centre.
The output unit sits in the middle column of both rows with the low-range unit
beside it. The P row above is mirrored about its centre line with the DAC input
and output units interleaved (p0 p1 | p1 p0), the bias tap outside them and the
DAC2 tap in the middle. Each row ends in dummies of the mirror size.

Each mirror half has its own guard ring, and its source is tied to the ring in
local interconnect. The N cascodes sit between their mirror half and the routing
channel. The P cascodes sit below their mirror half, each in its own well tied to
its source through the well's guard ring. Routing is one metal1 track a net in
two channels (24 tracks between the N rows, 7 below the P row), with metal2
straps from every terminal. Ports are labelled on the tracks.

``tools/centroid.tcl`` reads the placement back from ``unit_array.mag`` and fails
when the output unit, the low-range unit and the mean of the ten input units, or
the DAC input and output units, lie more than 0.5 um apart. The layout fault
``output_unit_at_row_end`` puts both halves of the output unit at the end of the
bottom row. DRC and LVS still pass, and the centroid check catches it.

The cell was first drawn with the first-cut sizes and then followed the range
mirror and the DAC (N cascode W=4.8 L=2, P cascode W=160 L=1). The output cascodes
(N unit 10 and the DAC output unit) have gate ports of their own, ``hc`` and
``pc``, which the mirror array ties to H and IREF, so that the ``loops`` bench can
break each Wilson loop at that gate. ``pm0``, the DAC input unit's drain, is a port
for the wake-up kick. The schematic ``spice/unit_array.spice`` is typed out by
``tools/gen_unit_array.tcl``, and LVS holds it to the drawing.

=======================================  =======================================
Item                                     Result (``signoff run signoff/unit_array.toml``)
=======================================  =======================================
Cell size                                293.9 um x 234.3 um, 68 853 um^2
DRC, Magic and KLayout                   no violation
LVS                                      66 devices and 23 ports match
Wiring capacitance                       2693 fF in all; vss 2142 fF and vdda
                                         1474 fF (n-wells to the substrate),
                                         pg 339 fF, pm0 165 fF, hs 98 fF, g 80 fF
Centroid spread, N and P units           0 um
Wilson output over +-50 mV (extracted)   0.0008 % (tt) to 0.0012 % (ss_cold)
=======================================  =======================================

In ``signoff/urbsigma.toml`` the cell has its layout and ``parasitics = "c"``, so
every bench of the modulator simulates the extracted cell, and the estimated wire
loads of the gate lines are gone from the range mirror and the DAC. The extracted
netlist is flat. Its devices are renumbered ``X0`` to ``X65``, so the drawn names
(``n10a``, ``nc10a``, ``p0a``) do not survive extraction, while the nets keep
their labels. The noise groups therefore take every device of ``xunits`` by its
model (finding W5), with test cases of both name forms.

With the extracted cell, HD2 of the range mirror moved by at most 1 dB against the
schematic (``tone``, -87.4 dBc at ff_hot, 5 uA, 10 pF), and the loop margins stay
at 64.9 (5 uA), 81.0 (50 uA) and 57.9 degrees (DAC) at worst (finding W8).

Magic exits without an error status
   A Tcl error in the layout script stops Magic, but Magic still exits with
   status 0, so a broken script looked like a finished build. ``make layout``
   now starts from an empty ``build/layout``, keeps Magic's log and fails when the
   log holds an error or no GDS was written (checked with a script that raises an
   error and with a unit size that makes two straps meet).

Real-number model
-----------------

The model (``model/urbsigma_model.sv``) is the loop as the transistors build it.
Each OTA holds its summing node at VCM + e_n - (V - VCM)/A, and each capacitor
holds the charge q = C (V_S - V), so V - VCM = (e_n - q/C) / (1 + 1/A). S1 takes
DAC1 while b = 1, the mirror's static current and its signal charge, and its own
conductance. S2 takes the current through R2 from V1, DAC2 while b = 0, the
centring sink and its own conductance. Each output stops at its swing limit. V2 is
compared at the rising CLK edge with the comparator's offset and hysteresis, the
DACs follow tr later, and each DAC1 pulse loses the charge that the transistors
lose. The mirror is i_out = f(i_in) + dQ(i_in)/dt with both f and Q taken from the
range mirror with its source in place. RSTN holds b = 0 and puts V1 and V2 at the
voltages that the whole modulator takes in reset. Noise enters once a clock as
seeded white samples whose in-band power is that of ``.noise`` (an estimate):
the mirror and DAC current at S1, and each OTA's input voltage at its summing node.

The command bench ``model`` (``tools/model.tcl``) runs seven block decks at the
corner that signoff names, through its header and netlist, writes one parameter
file for each end of the IIN source capacitance, runs the model in Icarus and
reads the SNDR with ``tools/sndr.tcl``. Nothing in the parameter files is typed
in except VCM, the clock and the band, which are the bench's and the
specification's.

=================  =========================================================
Deck               What it gives the model
=================  =========================================================
``front``          mirror and DAC into S1 and S2 held at VCM: f(i_in) at 27
                   levels per range, dQ/di_in from the imaginary part of an AC
                   run at 1 kHz for 0.1, 1 and 10 pF at IIN, DAC1 and DAC2 in
                   both states, the centring sink, S1 and S2 conductances
``ota``            each OTA driven alone under its real loads: gain at the
                   balance point, swing limits, C1, C2 and R2 from AC, and the
                   input noise of each OTA from 30 Hz to 7.8 kHz
``comparator``     tr, the BS and CLKD delays, offset and hysteresis from a
                   0.1 mV-a-clock ramp up and down
``dacq``           the dacq bench as it stands: charge lost per DAC1 pulse
``noise_low``,     the noise bench as it stands, and again in the 50 uA range
``noise_high``     at midscale: in-band current noise at S1 of the listed
                   mirror and DAC devices
``reset``          V1 and V2 of the whole modulator held in reset, per range
=================  =========================================================

Parameters and SNDR at each corner (the signoff run recorded in the README,
``model``), with C1, DAC2, the sink and C2 as rescaled for the loop room:

=============================  ===========  ===========  ===========
Figure                         tt           ss_cold      ff_hot
=============================  ===========  ===========  ===========
C1 (pF)                        12.50        14.03        11.05
OTA1 gain                      1416         1722         1104
R2 (MOhm)                      1.500        1.605        1.404
C2 (pF)                        1.340        1.509        1.180
DAC1 (uA)                      5.010        5.004        5.018
DAC2 (uA)                      0.231        0.234        0.228
tr (ns)                        38.9         44.6         35.4
Charge lost per pulse (fC)     0.60         0.31         0.83
Mirror and DAC noise, 5 uA     151 pA       151 pA       153 pA
SNDR, 5 uA, worse of the two   74.7 dB      75.2 dB      74.0 dB
SNDR, 50 uA, worse of the two  76.1 dB      76.3 dB      75.3 dB
=============================  ===========  ===========  ===========

These are from the CI run of b2605ba, with the loop delay on its gate capacitor.
With the MIM delay (CI run of 19518f3) tr read 39.3, 44.6 and 35.7 ns and the SNDR
74.6, 75.1 and 74.0 dB in the 5 uA range and 76.4, 76.1 and 75.6 dB in the 50 uA
range. Before the rescaling (the CI run of commit bed5461) the SNDR read 74.7,
75.1 and 74.1 dB in the 5 uA range and 76.2, 76.4 and 75.4 dB in the 50 uA range.

The comparator deck reads a hysteresis of -0.1, -0.3 and -0.1 mV at tt, ss_cold
and ff_hot, one to three of its 0.1 mV ramp steps: the latch leans slightly
towards the opposite of its last decision. The model takes the figure with its
sign; against V2 swings of about 0.5 V it does not move the SNDR.

The SNDR is the worse of 0.1 pF and 10 pF at IIN. A first tt run, made while the
S2 conductance still counted R2 twice (below), gave 74.4 and 76.1 dB.

The command bench ``agreement`` runs the dc bench at 0.05, 0.1, 0.3, 0.5, 0.7 and
0.9 FS in both ranges on transistors, each in its own folder with one ngspice
thread, then the model decks, one after another, and starts the model from the
same reset state and the same release-to-first-clock time. In the CI run of
b2605ba the worst difference of the weighted means was 0.663 %FS, at 0.1 FS in the
5 uA range (transistors 0.1013, model 0.0947), and the other eleven points lie
within 0.38 %FS. In the run of 19518f3, with the MIM delay, the worst was 0.379
%FS at 0.05 FS in the 50 uA range, so a 0.4 ns change of tr moves single 64-clock
means by a few tenths of a percent at low levels, where the window holds few 1s.
The command took 1758 s inside the CI run of b2605ba, its twelve dc runs alone
about 20 minutes.

The C2 fault (C2 drawn 18.15 um by 1.815 um) gives the model 0.072 pF for C2 and
an SNDR of 60.9 dB (5 uA) and 61.1 dB (50 uA) at tt (run on a patched copy). In
the CI run the fault was caught by sndr_low at every corner, 57.9 dB at worst
(ff_hot).

Failures met while building the model:

S2 conductance counted R2 twice
   The ``front`` deck steps S2 by +-50 mV with V1 held, so the current through R2
   moves too, and the first tt parameters read 0.67 uS at S2, which is 1/R2. The
   model already carries R2 on its own, so the integrator leaked twice. The S2
   conductance is now the step's slope less 1/R2 (4.96 nS at ff_hot).

A negative CLKD delay stalled the model at ff_hot
   CLKD crosses VDDD/2 0.12 ns before CLK crosses VDDA/2 at ff_hot. As a delay on
   the model's CLKD output this ran the four tone runs more than ten times slower,
   with the memory growing, and they were stopped. A lead of CLKD is now taken as
   zero delay.

DC sweeps of the OTAs took nine minutes
   Each point of a DC sweep is a whole operating point of the mirror array, the
   bias and both integrators, and 2001 points a sweep took 9 min 15 s. A coarse
   sweep (100 uV steps) for the balance and the swing and a fine one (10 uV steps
   over +-0.3 mV) for the gain take 50 s.

The datasheet target stopped at the transfer sweep
   ``signoff sim`` exits non-zero when any row misses, and the sweep of
   ``make datasheet`` takes dc_error_tone_ends to 0.05 FS, where it misses, so
   make stopped before the plots. The target now ignores that status and the
   next step fails unless all 38 cases gave their bits.

The layout picture showed an older cell
   doc/unit_array.png had been drawn before the long range switches went into
   the unit array, so it showed a cell 1000 by 619 pixels for one that is
   293.9 um by 234.3 um. ``make datasheet`` redraws it through ``make picture``,
   and the redrawn file (1000 by 805 pixels, the cell's own shape) is the one
   committed now.

Loop vectors vanish in ngspice control loops
   Each analysis opens a new plot, and vectors made by ``let`` before it are no
   longer found. Loop variables are shell variables (``foreach``, ``set``), and
   the supply and VCM are read once into shell variables.

Decimator and its flow
----------------------

The decimator (``rtl/sinc3.sv``) samples BS on the falling edge of CLKD into one
register, runs three 22-bit integrators on every rising edge and three combs once
every 128 clocks. The arithmetic wraps, which the combs undo, so each word is
exact. Its testbench (``bench/decimator_tb.sv``) runs the model's bitstream at
0.1, 0.37, 0.5 and 0.9 FS in both ranges with the plan's nominal values
(tests/cases/model_nominal.txt), then all ones and fixed-seed random bits. It
compares every word with a direct 382-tap sinc3 of the bits it saw, checks that
valid comes exactly every 128 clocks and one clock wide, that data holds between
strobes, and that the mean of the DC words lies within 0.2 %FS of the input (they
lie within 5e-6 %FS). The reset test (``bench/decimator_reset_tb.sv``) starts
from unknown clock, reset and bits and checks all 23 output bits at every clock
for 656 clocks after each of two releases. With one register's reset removed,
each of the ten registers gave unknowns (run on throwaway copies), and the logic
fault (third integrator one bit short) gives 355 failures.

``flow/run.tcl`` runs the stock OpenROAD flow (sky130hd) with CORNERS = slow fast
(ss_100C_1v60 and ff_n40C_1v95), a hold margin of 0.1 ns and timing repair after
the clock tree, then times the routed design with OpenSTA one corner at a time
with a 5 % derate. BS is constrained from 27 to 60 ns after the rising clock,
which covers the skew that the edges bench measures and tr at the crossings. In
the CI run it gave no routing or antenna violation, 189.9 ns of setup slack (BS
into the falling-edge register, slow corner) and 0.26 ns of hold slack (fast
corner).

CLKD loads CLK with one more level shifter. One dc run at tt, 0.37 FS in the 5 uA
range, was plotted after that change (S1, S2, V1, V2, b, BS, CLKD and the bias
lines, from a copy of the ``make datasheet`` run with its waveforms written out):
S1 and S2 stay flat at VCM, V1 swings between 0.84 and 1.40 V and V2 between 1.20
and 1.65 V from the first clock after the release at 12 us, BS follows b and CLKD
runs throughout, and every bias line is flat from about 5 us.

The slacks did not look for holes in the constraints
   The timing script ran ``check_setup -verbose`` but nothing read its output,
   so a port left without its delay or an unconstrained endpoint would have
   left paths untimed while the slacks still printed. Checked on the routed
   design with the BS and output delays taken out of a copy of the SDC:
   ``check_setup`` named bs, the 23 output ports and 24 unconstrained
   endpoints, and the slacks were still printed. The script now prints markers
   around ``check_setup``, and any line between them fails the corner (Tcl
   tests with such a report and with one that lacks the markers).

Limits of the flow's timing that we know of:

- rst_n is taken as released by a CLKD register (input delay 0 to 2 ns from the
  mean clock arrival). A chip that drives it from RSTN directly needs a reset
  synchroniser in front.
- Both corners use the flow's one nominal extraction, and no clock uncertainty is
  set.

Release and loop room
---------------------

Release
   The StrongARM keeps deciding while RSTN is low, with V2 held at VCM, so its
   last decision in reset comes from its offset alone. The retiming latch was
   reset by the RSTN pin, so a release while it was transparent passed that
   decision to the DACs for up to half a clock (0.05 FS, 50 uA range, tt: b rose
   at the release, 12.0 us, and held until 12.29 us). A static master-slave flop
   of NAND gates, D tied high, now holds the retiming latch. RSTN clears it at
   once, and it sets at the first rising CLK edge after the release, 0.62 to
   0.64 ns after the edge at tt. b therefore stays 0 until tr after that edge and
   then carries the decision taken there, at most one clock after C1 and C2 are
   freed. The integrators and the DAC kick still follow the pin. A release 0.2 ns
   or more ahead of the edge takes that edge and one 0.1 ns or less ahead takes
   the next, and within 1.5 fs of the crossover the flop settles 1.5 ns after the
   edge, far ahead of tr (comparator alone, tt, ss_cold and ff_hot). The flop adds
   0.05 ns to tr and 0.1 uA to the comparator (``edges``).

Loop room
   V1's mean is VCM + R2 (I_sink - I_DAC2 (1 - m)) for a bitstream mean m, so it
   spans R2 I_DAC2 over the input range, and the sink only sets its centre. With
   C1 at 6.25 pF and DAC2 at 0.46 uA that span was 0.69 to 0.75 V, and the sink
   of 0.18 to 0.23 uA, taken from ib, put the centre up to 93 mV below VCM. V2's
   excursion grows as the input nears either end, since a second-order loop stores
   the input's distance from the end in its second state. An ideal loop
   calculation (continuous time, no clipping, start from VCM) gave V2 up to 5.0 V
   at 0.02 FS and a step from 0.9 to 0.05 FS took V1 to 0.56 V. We doubled C1 and
   halved DAC2, which keeps a2/(c1 c2) and halves V1's span, and doubled C2, which
   halves V2's excursion again without changing the noise transfer function. The
   same calculation then keeps V1 within 0.96 to 1.65 V and V2 within 1.05 to
   2.23 V from 0.02 to 0.95 FS and over both steps.

   ================  ===========================  =================================
   Item              Before                       Now
   ================  ===========================  =================================
   C1                6.25 pF, four plates         12.5 pF, eight plates of the same
                                                  size, so the ratio holds exactly
   DAC2              array tap, 8/96 of a unit,   one pfet W=4 L=20 on the DAC gate
                     0.46 uA                      line, 0.231 uA (model deck, tt)
   Centring sink     five nfets from ib,          the array tap (two W=4 L=20, twice
                     0.18 to 0.23 uA              DAC2) into a diode of four nfet
                                                  units, one more unit at S2: half
                                                  of DAC2, 0.115 to 0.118 uA
   C2                0.67 pF                      1.34 pF, two plates
   ================  ===========================  =================================

   The sink units (W=1 L=20) run in strong inversion, so the diode sits at 0.92
   to 1.10 V, close to S2, and the ratio holds to 1.5 % sigma (30 samples at tt),
   which moves V1's centre by about 3 mV. DAC2's switches stay at W=2: their
   charge error per pulse is 0.007 fC against 115 fC of DAC2 charge a clock.

   Both OTAs carry the new loads with their margins (``ota1`` and ``ota2``, before
   and after):

   ============  =================  =================  =================
   Corner        OTA1 gain (dB)     OTA1 PM (deg)      OTA2 PM (deg)
   ============  =================  =================  =================
   tt            64.24 / 63.39      66.90 / 65.84      68.15 / 66.33
   ss_cold       65.47 / 64.95      69.54 / 68.66      69.83 / 68.34
   ff_hot        63.36 / 61.66      63.85 / 62.54      66.15 / 63.95
   ============  =================  =================  =================

   Single changes at ff_hot put the loss of OTA1 phase margin on C1 and the loss
   of gain on C2: the bench reads the gain at 10 Hz, where S2 is held by C2 and
   OTA2's gain, so a larger C2 lets R2 load V1 more.

Low inputs after power-up
   With the release and the loop room mended, the dc runs at 0.02 FS still read
   no 1 in the window, and at 0.05 FS in the 50 uA range too few (2.3 to 2.8 %FS
   at tt, 4.9 at ss_cold, 3.3 at ff_hot). V1 sat flat through the window: the
   range mirror was not yet at its operating point. At 0.02 FS in the 50 uA range
   at tt the static operating point has H at 1.694 V, G at 0.713 V and 94 nA out
   of S1, while in the transient H sat near 1.49 V at the release, fell to 1.33 V
   after G overshot, and then crept up at 0.3 to 3 mV/us, with 0.2 to 4 nA out of
   S1 from 12 to 60 us. Releasing RSTN later confirmed it: released at 40 us,
   0.05 FS read within 0.37 %FS, and at 80 us 0.02 FS within 0.33 %FS (tt, 50 uA
   range, three release phases, before the capacitor switch below was mended).

   Two things make the mirror slow at 0.1 to 0.25 uA a unit. The switch that puts
   the 50 uA part of the loop capacitor on H was a pfet with its n-well on VDDA,
   and at light load H sits near 1.5 V, so the body effect left it passing about
   85 nA. The capacitor's H-side plate then trailed H by 0.4 V, and the charge it
   drew went into G in place of the output current. With its n-well on H, as the
   switch to the nine switched units already has, the plate follows H. The
   second cause remains. Once G is near its final value with H too low, the
   output cascode is off and H can only rise as fast as the unit current charges
   the loop capacitor between H and G (about 12 mV/us at 0.05 FS, ss_cold), which
   takes some 40 us. That is the input stage at light load, and it stays open
   with the rows below.

   ==============================================  ==============================
   Attempt                                         0.05 FS, 50 uA range (%FS)
   ==============================================  ==============================
   Release flop and loop room                      2.28 to 2.76 (tt), 4.94
                                                   (ss_cold)
   n-well of the capacitor switch on H             0.01 (tt), 4.94 (ss_cold)
   Kick that charges the capacitor's plate to H    0.02 FS only: 1.28 (tt, was
   while RSTN is low, with a sink from G           1.94), mirror 0.2 V above its
   (three sink ratios)                             point at the release; not kept
   ==============================================  ==============================

   The kick charged the plate as intended, but a sink from G equal to the kick
   held G low and H overshot by 0.2 V, and a quarter of it or none let G overshoot
   and the slow creep returned. A start-up path that also senses G, or a loop
   capacitor that the unit current does not have to slew, is left for the input
   stage work.

Light-input start with 10 pF at IIN
   The dc bench drives IIN with 1 pF. A review run outside the benches, with
   10 pF at IIN discharged at power-up and RSTN released 8 us after the supplies,
   read 0.05 FS low by more than the 2 %FS row at tt in both ranges, and in the
   5 uA range BS stayed almost all 0 through the window. Cause: the regulated
   common gate conducts only once IIN reaches its 2.7 V, and only the input
   current charges the source capacitance there, in C_source V_IIN / IIN. The
   same run with 1 pF, or with 10 pF and a later release, read within the row.
   Fix for now: the pin table and the datasheet ask RSTN to be held low until the
   pin has charged; a start path that precharges IIN is left for the input stage
   work (pending dc_error_low).

Reading after an overload
   The overload run holds 2 FS from the supply ramp through the release with CLK
   held low, and reads its window 36 clocks after the overload ends, so it shows
   the return of a loop overloaded from its start. A review run outside the
   benches overloaded the loop while it ran: the integrators sat at their rails,
   V2 swung widely for many clocks afterwards, and the mean read 36 clocks after
   the overload missed the 2 %FS of the dc rows, longer with 10 pF at IIN. The
   loop did not stick. Fix for now: the README and the review table say where the
   overload window is read and that readings after an overload are to be
   discarded for longer; no bench measures how long.

Rows and results
   The dc bench takes the release phase as ``lead``, the time from the RSTN edge
   to the next rising CLK edge (5 ns, 375 ns for mid-high and 250 ns for the
   falling edge), and with ``step=1`` it steps the input from 0.9 to 0.05 FS in
   100 ns 96 clocks after the release and back 97 clocks later, each step with 32
   settling clocks and a 64-clock window of its own (bench ``step``). The loop
   room rows hold the extremes of V1 and V2 from the first clock after the release,
   or from the step, to the end of the window. In the signoff run:

   - Steps: 1.89 %FS at worst 32 clocks after the step down (ff_hot, 50 uA) and
     0.44 %FS after the step up. V1 stays within 0.85 to 1.79 V and V2 within
     0.50 to 2.75 V at every corner.
   - Release: from 0.05 to 0.95 FS, V1 stays within 0.94 to 1.62 V and V2 within
     0.92 to 1.70 V at tt and ff_hot. V2 reaches 3.03 V at ss_cold at 0.02 FS and
     at 0.05 FS in the 50 uA range, where the mirror is still waking.
   - At 0.02 FS no window at any corner holds a 1, since the loop's pattern there
     repeats over some 100 clocks and the first 1s fall in the settling clocks.
     The row then reads the level itself (1.94 %FS in the 50 uA range, where the
     source resistance leaves 0.0194 FS at the pin), which passes without showing
     a reading. A 64-clock window cannot resolve that level, and the decimator's
     382-bit window is the one that reads it.

   The whole loop on transistors was not run with the specification's tone on this
   change; that record is still to be built. The model's SNDR moved by 0.3 dB or
   less at each corner (74.6, 75.1 and 74.0 dB in the 5 uA range, 76.4, 76.1 and
   75.6 dB in the 50 uA range).

Failures met:

Stale first bit at the release
   See Release above (W9). The first flop's master was shut by the inverted clock
   and opened by the clock itself, and the inverted clock rises before the buffered
   clock falls, so a release during the high phase set the flop at the falling
   edge. The master now opens on a delayed copy of the falling clock (an inverter
   of L=2), 0.48 to 0.69 ns after the slave has shut.

Short C2 no longer caught
   The planted fault drew C2 with one side a tenth of its length. C2 scales both
   paths into V2 alike, so with the doubled C2 the slip only made V2 larger, and
   the model still read 72.0 and 72.2 dB at ff_hot, both inside the rows. The
   fault now slips the same side of the repeated C1 plate, which changes
   a2/(c1 c2) tenfold, and the model reads 18.1 dB at ff_hot under it (model
   command on the patched copy).

Swing sweep too slow
   Every point of the swing bench's DC sweeps needs gmin stepping, and a 2 mV
   sweep over the whole supply took about 10 minutes a corner. A 20 mV sweep finds
   both ends and 1 mV sweeps within 40 mV of each end place them, in about
   5 minutes with the same ends within 0.3 mV.

Capacitor switch on H slows the step down at ff_hot
   With the n-well of the 50 uA capacitor switch on H the plate follows H, which
   is what the light-load start needs, but the step from 0.9 to 0.05 FS at ff_hot
   in the 50 uA range then reads 1.89 %FS (0.005 before) and V2 reaches 2.75 V
   (1.62 before), since H must now slew the whole capacitor at the new unit
   current. We kept the change, because it brings 0.05 FS after the release at tt
   from 2.8 to 0.01 %FS, and without it the transistors read 0.026 there against
   the model's 0.045, twice the agreement row's 1 %FS. The step stays inside its
   rows except for the shared V2 bound. HD2 of the range mirror
   moved from -86.1 to -85.3 dBc at ff_hot, and the Wilson margins by 0.5 degrees
   or less.

Deck copies without the start-up file
   A dc deck copied out of a signoff run folder and run without signoff's
   ``.spiceinit`` (``ngbehavior=hsa`` among its settings) read 2.57 %FS where the
   same deck under signoff read 4.37. Every waveform copy is run with that file.

The step room depends on the step's phase
   With the loop delay on its gate capacitor (0.3 ns shorter at ff_hot) the step
   from 0.9 to 0.05 FS at ff_hot in the 50 uA range kept V2 at 1.61 V and read
   0.09 %FS, where the same bench had given 2.75 V and 1.89 %FS. The step bench
   with ``wave=1`` on both delays showed why: at 0.9 FS the bitstream is mostly 1s,
   and with the old delay the step fell inside a run of 1s that went on for 2.6
   clocks after it, so V1 fell to 0.85 V and, with no 1 possible until V1 came
   back at the new input's 20 mV/us, V2 climbed for 15 us. With the new delay the
   step fell just before a 0, and V1 stopped at 1.02 V. The shorter tr had changed
   the loop's pattern over the 96 clocks before the step. Both runs are the same
   circuit at different phases of its pattern, so the rows pass at one phase
   while another misses. The pending row step-room-phase keeps it until the step
   is run at several phases.

Sign-off run time
-----------------

The clean-clone CI runs of the built specification took 50 to 90 minutes against
the 30-minute aim. Three causes were found by timing single benches at tt with
``signoff sim`` (``/usr/bin/time`` around each):

Mirror window sweeps in every mismatch sample
   The mirrors bench took 69 s at tt, of which 66 s went to the two 2 mV DC
   sweeps that find the S1 window (every point needs gmin stepping). The bench
   runs 30 mismatch samples at each corner for range_ratio_mismatch and again
   under the range switch fault, 186 runs in all, so the window alone cost about
   200 CPU-minutes a CI run while no row reads it. Each edge is now bisected on
   operating points, fourteen halvings of 0.6 to 1.3 V and of 1.3 to 3.0 V, and
   the deck takes about 5 s. The edges agree with the sweeps within 0.1 mV
   (1.0722 and 1.5982 V at ss_cold, 1.0041 and 2.0270 V at tt).

Commands that crowd the machine
   The ``model`` and ``agreement`` commands started their seven block decks,
   twelve dc runs and four Icarus runs side by side, on top of signoff's own
   worker on every core. They now run them one after another. Alone at tt the
   ``model`` command took 953 s this way (decks 7.5 minutes, the ``dacq`` deck
   235 s of them, and four tone runs of 133 120 clocks at about two minutes
   each).

Model table search
   Every 50 ns step of the model searched its 27-point mirror table from the
   first point. The search now starts from the segment found last, which gives
   the same segment because the tables rise. A 16 384-clock tone run gave the
   same bits in 11.8 s against 15.5 s before.

In the CI run of b2605ba the rows took 2056 s and the planted faults 1780 s
after them (64 min 15 s in all, against 90 min 3 s for 19518f3). The ``agreement``
command was the longest pole of the rows (1758 s, its dc runs 20 minutes and its
decks 9 minutes). signoff runs a fault's corners two at a time, so the model under
the short C1 took two rounds of about 14 minutes. The model's own run time, the
``dacq`` deck and the four Icarus tone runs, is what is left to shorten.

The CI run of 3e5d033 on the project's CI machine failed on the spec stage after
4000 s. The ``agreement`` command had taken 1758 s on the CI run of b2605ba and
1668 s alone at tt here (``signoff sim agreement --corner tt``, 0.66 %FS), against
the 30-minute time-out that signoff sets for a command bench, so a slightly
slower machine ends it unmeasured. Three changes followed:

Model in Verilator
   The model is compiled by Verilator (``--binary --timing``, one build job) in
   place of Icarus. A tone run of 133 120 clocks takes 1.3 s against 88 s, with
   the same bits, noise included (the nominal parameters of tests/cases with
   noise added, and the three corners of ``signoff sim model``, whose SNDR
   figures came out as in the CI run of 3e5d033 to the last digit: 73.99192 dB at
   ff_hot in the 5 uA range). Building takes about 17 s. Verilator's ``$sscanf``
   returns -1 when a line holds fewer items than its format, where Icarus
   returns the count read, so the parameter reader now counts a line's words
   itself. Comparing a byte with the literal ``"\t"`` in Icarus matched the
   letter t (``hysteresis`` read as three words), so the blanks are compared by
   their codes. The decimator bench still runs the model in Icarus.

Solver of the dc bench
   A dc run spends two thirds of its time loading device models at time points
   forced by its 2 ns step limit (``rusage``: 35 866 points in 60 us, 116 180
   iterations, 66 s of 93 s in matrix loads, at 0.05 FS in the 5 uA range, tt).
   ngspice here was built with KLU but uses Sparse unless asked; KLU took that
   run from 102 s to 75 s. KLU cannot run ``.noise``, so it is set in the dc deck
   only, not for all simulations. A longer step limit was tried on the decks of
   the ``agreement`` command at tt, several settings at once on the machine
   (err_pct, %FS):

   ==========================  ======  ======  ======  ===========
   Setting (all with KLU)      0.05    0.3     0.5     Time
   ==========================  ======  ======  ======  ===========
   reltol 1e-4, 2 ns limit     0.010   0.043   0.028   124-170 s
   reltol 1e-4, 10 ns limit    0.010   0.052   0.066   101-125 s
   reltol 3e-4, 10 ns limit            0.052   0.066   77-80 s
   reltol 1e-3, 2 ns limit     0.085   0.043   0.066   96-116 s
   reltol 1e-3, 10 ns, trtol 1 0.010   0.043   0.066   87-98 s
   reltol 1e-3, 10 ns, Gear    0.010   0.043   1.449   64-90 s
   reltol 1e-3, 5 ns limit             0.146   0.217   54-67 s
   reltol 1e-3, 10 ns limit    0.010   0.138   1.638   38-52 s
   ==========================  ======  ======  ======  ===========

   Levels in the 50 uA range. The figure moves by a bit of the 64-clock window
   (0.08 to 0.1 %FS) with most changes of the setting, as the loop's bit pattern
   moves, but at 0.5 FS the 10 ns limit at reltol 1e-3 read 1.64 %FS where reltol
   1e-4 reads 0.03 %FS: far more than a tenth of any margin. The clean-clone CI
   run of b5a2df6, which had the 10 ns limit, took 21 min 32 s and failed
   model_agreement at 1.52 %FS (transistors 0.482 against the model's 0.497 at
   that point) and the step rows at ff_hot in the 50 uA range (3.50 %FS after the
   step down, V2 up to 2.74 V). Every setting that kept the figure within a tenth
   of its margin cost about as much time as the 2 ns limit, so the deck keeps
   the 2 ns limit at reltol 1e-3 and only adds KLU.

Faults aimed at rows of their own
   The short C1 failed only the model's SNDR rows, so it reran the model at every
   corner (two rounds of 14 minutes). The ota1 bench now reads C1 from the first
   integrator's transimpedance at 1 kHz in its second probe run (12.51 pF at tt,
   14.04 pF at ss_cold, 11.06 pF at ff_hot), and the row c1_capacitance holds it
   to 10 to 16.5 pF: the model with C1 scaled from 0.7 to 1.5 times its corner
   value (parameters of ``signoff sim model`` at each corner, 10 pF source) held
   72 dB at every corner from 0.8 to 1.5 times, 72.99 dB at 0.8 times at ff_hot
   in the 5 uA range being the lowest, and fell to 71.2 dB at 0.7 times there.
   Under the fault the row reads 1.13 to 1.52 pF. The wrong range switch failed
   only the 30-sample ratio row; range_ratio_nominal holds the ratio error with
   no mismatch to 0.5 %, what the 3-sigma mismatch budget of 1.5 % leaves of the
   2 %, and reads 11.1 % under the fault. Both run on benches that the rows
   already run at every corner, so they add no run; ``signoff run --only faults``
   caught all three faults, each in seconds.

Agreement under a full machine
   With KLU and the 2 ns limit, the clean-clone CI run of e64debc took 34 min 51 s
   and failed on the agreement command, which signoff ended at its 30-minute
   time-out: alone at tt the command had taken 1668 s, but with signoff's workers
   on the seven other cores each of its dc runs took about 105 s against 75 s
   alone (66 dc runs of the rows: 6669 s, 101 s each), and its seven decks about
   ten minutes. Runs at the 10 ns limit with ``trtol=1``, which kept the figure
   at the three points tried, took as long as the 2 ns limit with the machine
   full (84 to 103 s against 80 to 91 s, four of each at once), so no setting
   tried shortens it. The configuration
   now doubles signoff's time-outs (``patience = 2``). The clean-clone CI run of
   ca97b2b then took 33 min 39 s: the rows 1936 s, of which the ``agreement``
   command ran 1725 s from 144 s (0.47 %FS), and the faults 60 s. The command's
   twelve transistor runs and seven decks one after another stay the longest
   pole, and the CI run stays over its 30-minute aim (ci-time in
   signoff/pending).

   On a slower machine the clean-clone CI run of e1556f7 failed the same way at
   the doubled time-out (its dc run at tt, 0.05 FS, 5 uA range, took 120 s when
   run again alone, against 75 s; the rows' 66 dc runs took 11017 s in the run
   of 62e8a68 against 6934 s in that of 93ccb77): the command's dc runs took 4
   to 5.5 minutes each with the machine full and it had not finished after 60
   minutes. The configuration now triples
   the time-outs (``patience = 3``), and the clean-clone run of 62e8a68 took
   81 min 31 s, the command 4383 s of it.

Room after the step up
   The same run missed step_room_v2_low at ff_hot in the 50 uA range: V2 fell to
   0.472 V after the step from 0.05 to 0.9 FS, under the 0.49 V bound (the swing
   bottom at ff_hot, 0.441 V, less 50 mV). The plotted run (``signoff sim step
   --corner ff_hot --at range=1 --at wave=1``) shows why: the step lands while
   the 0.05 FS pattern holds b at 0, so for three clocks the 4.5 uA that the
   mirror now gives S1 charges C1 with nothing against it and V1 climbs from 1.19
   to 1.78 V; with b then held at 1 the net current is only 0.5 uA, so V1 comes
   back at 0.04 V/us over 15 us, and V2 integrates that excursion. It passed in
   earlier runs at other phases of the pattern, as the step down did
   (step-room-phase). It stands in signoff/pending; a step near full scale has
   little current to recover with, which a step at several phases will show.

Whole-loop tone record
----------------------

``make looptone`` runs the whole loop on transistors (bench/looptone.spice: the dc
bench's top level and start, 1 pF at IIN, VCM through 100 Ohm) fed the
specification's tone at -6 dBFS about midscale from the first clock, at reltol
1e-4 with KLU and the 2 ns step limit, for 200 settling and 4096 recorded clocks,
both ranges at tt, ss_cold and ff_hot, one signoff worker and one ngspice thread
a run. tools/looptone.tcl reads BS 1 ns after each falling CLK edge of the record
and takes the SNDR, HD2 and HD3 through tools/sndr.tcl. A record of 4096 clocks
puts 2 kHz near bin 4, inside the 4-bin lobe of the Blackman-Harris window that
the model's long records use, so these records take the DFT-even Hann window,
whose lobe is one bin either side of a tone on its bin, and the tone sits on bin
4 (1953.125 Hz). HD2 and HD3 are the power in the lobe of the second and third
harmonic against the tone's (a synthetic record with harmonics at -60 and -70 dBc
reads them to 1e-6 dB in the tests). Every ``model`` run now also prints the same
record with its noise off (record_low_* and record_high_*, 1 pF at IIN), while
the SNDR rows read as before. The CI run of b53c75a gave:

=========  ==========================  ==========================
Corner     5 uA: SNDR, HD2, HD3        50 uA: SNDR, HD2, HD3
=========  ==========================  ==========================
tt         84.0 dB, -86.6, -93.0 dBc   82.4 dB, -92.3, -86.3 dBc
ss_cold    81.9 dB, -87.2, -87.5 dBc   83.1 dB, -94.2, -87.7 dBc
ff_hot     79.5 dB, -82.3, -86.1 dBc   80.2 dB, -86.0, -89.1 dBc
=========  ==========================  ==========================

The transistor record itself has not been run yet: a 60 us dc run at reltol 1e-4 took 101 to 170 s here, so each record
takes one to two hours. The plumbing was tried on a short copy (reltol 1e-3, 10
settling and 2048 recorded clocks, the tone on bin 4 of 2048 at 3906.25 Hz, tt,
50 uA range; 27 minutes): the bits came through, and read 43.1 dB with HD2 -44.5
and HD3 -44.5 dBc over a floor flat at about -53 dBFS a bin from DC to 16 kHz,
while the model on the same short record reads 85.3 dB (bins 8 to 32 at -72 dBFS
against the transistors' -53). The 128-clock counts of ones of the two streams
agree within one, so the transistors' extra in-band power is not a drift of the
level. That figure is not believed until the record at reltol 1e-4 with its 200
settling clocks is run.

OTA1 gain with S2 held
----------------------

In the running loop OTA2 holds S2 at VCM in band, so R2 loads V1 in full. The
``ota1`` bench closed the second integrator at DC through a 1 T inductor from V2
to S2, so S2 was free at the bench's 10 Hz point and the gain read high. The bench
now holds S2 with a source returned to the pin side of the 100 Ohm VCM source and
closes OTA2 on its own input. A first diagnostic hold returned to the ``vcm`` node
itself and read 0.7 dB high, because R2's signal current through the VCM source
resistance moved OTA1's reference input. Held correctly, the circuit of d3cd15c
read 63.03 dB at tt, 64.74 at ss_cold and 60.86 at ff_hot: 0.86 dB of margin over
the specification's 60 dB at ff_hot, and under the 3 dB aim at tt too.

The gain is about gm1 times R2, so only gm1 raises it:

- A wider input pair gave little. At 125 C the pair is in weak inversion with a
  slope factor near 2, and twice the width gave 7.6 % more gm for 6.8 degrees of
  phase margin lost to folding-node capacitance.
- Longer cascodes doubled the output resistance but R2 dominates the load, so the
  gain rose 0.2 dB for 9 degrees. L=2 on the P cascodes left a device out of
  saturation at ff_hot.
- Moving current from the folding branches into the tail raises gm at the same
  supply current, but costs phase margin fast (44 per k lost 8 degrees).

OTA1 now runs at k=8.4 (about 209 uA at tt) with a tail of 43 per k, and its
compensation capacitor grows from 3 to 4.6 pF to hold the crossover near 31 MHz.
``signoff sim ota1 ota2`` on c392ea8 (S2 held): gain 65.81, 67.52 and 63.61 dB,
first integrator phase margin 64.5, 68.0 and 60.2 degrees, OTA2 phase margin
62.3, 65.1 and 58.9 degrees at tt, ss_cold and ff_hot. At the crossings the gain
reads 63.13 to 68.60 dB except 62.68 dB at ss, 125 C, 3.0 V with low res and cap,
where R2 is 1.31 MOhm (59.87 dB there before the change). The supply current at
tt rose from 0.223 to 0.274 mA (``dc``, 0.37 FS), against the 0.3 mA limit. A
dc run at ff_hot with the new OTA1 (0.37 FS, 50 uA range, ``--at wave=1`` on
950837d), plotted, shows the loop regulating from the release at 12 us: V1 and V2
stay within about 1.1 to 1.5 V and S1 and S2 at VCM through 60 us. The plot was
read and not kept.

DAC1 transition charge into the real integrator
-----------------------------------------------

The ``dacq`` bench measured DAC1's charge per pulse with S1 held by a source, and
the model took that charge as a constant per pulse. In the loop S1 is held by
OTA1, so it sits off VCM in proportion to the current that OTA1 integrates, and
the DAC1 output node, which sits at the dump voltage while b = 0, meets that
offset at every edge. Diagnostic copies of the ``dacq`` deck at ff_hot with the
first integrator on S1 and a sink at S1 taking each pattern's mean, on the OTA1 of
d3cd15c, gave the charge per pulse beyond its ideal value at pattern means of
0.25, 0.5 and 0.75 (0001, 0101, 0111):

==================================  =======  =======  =======  =========
S1 and the dumps                    0.25     0.5      0.75     S1 span
==================================  =======  =======  =======  =========
S1 held by a source, dump to VCM    -0.77    -0.80    -0.78    0
Real integrator, dump to VCM        1.06     2.54     3.92     24.4 mV
Real integrator, dumps on S1        -2.43    -2.19    -2.53    24.8 mV
==================================  =======  =======  =======  =========

The charge grows with the input by 5.7 fC over the full scale when the dump
follows VCM, and the slope vanishes when both dumps sit on an ideal copy of S1's
voltage (a diagnostic source, not a design). A charge per pulse that follows the
input times a pulse density that is even about midscale gives the loop third
harmonic, and the constant part second harmonic, so this is the mechanism that
the diagnostic copies of the whole loop pointed to (the loss came with OTA1's
finite bandwidth and not with its nonlinearity).

The whole loop on transistors shows the same (``signoff sim looptone --corner
ff_hot --at range=1``, reltol 1e-4, 200 settling and 4096 recorded clocks, Hann,
on 7171a94 with the OTA1 of d3cd15c, and a diagnostic copy of it): 73.1 dB
noise-free with HD2 -76.3 and HD3 -78.0 dBc as built, and 73.9 dB with HD2 -75.4
and HD3 -81.8 dBc with both dumps on an ideal copy of S1, so the slope is worth
about 4 dB of HD3 and the constant part leaves HD2 where it was. The model with
the charge line of the same circuit (``signoff sim model --corner ff_hot`` on a
copy of 258360e with the OTA1 of d3cd15c) reads 72.5 dB, HD2 -73.5 and HD3 -84.7
dBc on the same record, against 80.2 dB when it took the constant charge of the
held S1 (CI run of b53c75a): within 0.6 dB of SNDR and 2.8 dB of HD2 now, while
its HD3 is 6.7 dB low. The model leaves out the dumped current in VCM, which may
carry the rest of the HD3: the diagnostic copy above moves the dumps off VCM as
well as onto S1, and earlier copies with the dumps on an ideal 1.30 V node of
their own gained 3.6 dB of HD3 at this corner.

The ``dacq`` bench now drives the real first integrator with segments of zeros,
ones, 0001, 0111, 0101 and 0011, and prints the charge of each pattern and the
slope between 0001 and 0111 over the full scale. With OTA1 at k=8.4 it reads
-0.29 / 1.53 fC at tt, -1.13 / 0.55 at ss_cold and 0.42 / 2.73 at ff_hot (0001 /
0111; slopes 3.64, 3.35 and 4.63 fC; S1 spans 15.3, 12.5 and 18.7 mV; the
``dacq`` decks of ``signoff sim model`` on d8ec555). The run took 477 s at ff_hot
on a loaded machine, against 352 s for the old deck shortly before.

A model that took the line through 0001 and 0111 as its charge per pulse (d8ec555)
read under the transistors. The whole loop on transistors of d8ec555 (``signoff
sim looptone --corner tt,ss_cold,ff_hot --at range=0,1``, the record of ``make
looptone``) against the model on the same record with its noise off, SNDR, HD2
and HD3, with the line and with the 0101 charge alone (5 / 50 uA):

=========  ==========================  ==========================  ==============  ==============
Corner     Transistors, 5 uA           Transistors, 50 uA          Model, line     Model, 0101
=========  ==========================  ==========================  ==============  ==============
tt         78.9 dB, -93.3, -84.2 dBc   78.5 dB, -82.4, -84.6 dBc   72.2 / 73.2 dB  83.1 / 76.4 dB
ss_cold    80.3 dB, -85.5, -88.3 dBc   84.5 dB, -92.2, -88.7 dBc   70.8 / 72.7 dB  87.0 / 82.1 dB
ff_hot     74.9 dB, -83.2, -77.2 dBc   78.2 dB, -87.9, -80.8 dBc   72.7 / 75.1 dB  77.3 / 76.9 dB
=========  ==========================  ==========================  ==============  ==============

The line read 2 to 12 dB low, mostly as HD2 (-71.5 to -77.1 dBc), which the
transistors do not show with OTA1 at k=8.4. With the 0101 charge alone the model
reads 2.4 to 6.7 dB high in the 5 uA range and 1.3 to 2.4 dB low in the 50 uA
range, so it is not within the 2 dB aim either, and its HD3 at ff_hot in the 5 uA
range is -84.0 against the transistors' -77.2 dBc. A 4096-clock record holds few
in-band bins, and the model's figure moved by up to 3.8 dB between charges 0.05 fC
apart at tt (the 0101 figure against the line's value at midscale), so part of
the spread is the record itself. The model takes the 0101 charge into the real
integrator, and the deck's slope is printed but not modelled: how a charge that
follows the input turns into harmonics in the loop is not understood yet, and
the HD3 at ff_hot is open (W11). The line column comes from ``signoff sim model``
on d8ec555 and the 0101 column from the model runs of the CI run of 93ccb77, the
same circuit.

Tolerance of the transient benches
----------------------------------

Each transient bench whose figure is a small difference ran once at tt at its own
tolerance and once at ten times tighter reltol on the same netlist (d3cd15c, with
a few other ngspice runs on the machine), and a figure is trusted where it moved
by less than a tenth of its margin to the row. The dc, step and agreement figures
are 64-clock triangular means, so they move in steps of one bit shift, 0.0947 %FS.

====================================  ==========  ==========  ======  =======  =======
Bench and figure (limit)              Own         Tight       Move    Margin   Holds
====================================  ==========  ==========  ======  =======  =======
dc 0.37 FS, 5 uA, err_pct (1)         0.0903      0.0044      0.086   0.910    yes
dc 0.37 FS, 50 uA, err_pct (1)        0.0293      0.1240      0.095   0.971    yes
dc 0.05 FS, 50 uA, err_pct (2)        0.0849      0.0098      0.076   1.915    yes
dc 0.05 FS, 50 uA, V2 top (2.49 V)    1.5615      1.5291      0.032   0.929    yes
dc 0.95 FS, 50 uA, err_pct (2)        0.2363      0.1416      0.095   1.76     yes
step 50 uA, err_down_pct (2)          0.0849      0.4637      0.379   1.915    no
step 50 uA, V2 low after up (0.49 V)  0.8123      0.7784      0.034   0.322    no
step 5 uA, err_down_pct (2)           0.2691      0.5532      0.284   1.731    no
agreement 0.05 FS, 50 uA (1 %FS)      0.4735      0.3788      0.095   0.527    no
agreement 0.5 FS, 50 uA (1 %FS)       0.189       0.0947      0.095   0.811    no
wakeup wake_us (10 us)                2.9747      2.9696      0.005   7.03     yes
tone hd2_dbc (-80 dBc)                -90.810     -90.809     0.001   10.8     yes
dacq dq_0101_fc (no row)              -0.6096     -0.5933     0.016   none     not judged
====================================  ==========  ==========  ======  =======  =======

The dc deck runs at reltol 1e-3 (tight 1e-4), the tone deck at 1e-6 with Gear
(tight 1e-7), dacq at 1e-5 with Gear (tight 1e-6; that run stopped with a time
step too small in the 0011 segment, after the 0101 window), wakeup at the default
(tight 1e-4). The dc rows hold, at 0.37 FS only just. The step bench and the
agreement command's dc runs now take reltol 1e-4: the step deck sets it when its
step parameter is set, and tools/agreement.tcl sets it in its copies of the dc
deck. At 1e-5 both gave the same bits as at 1e-4, and 3e-4 did not hold either of
them. The step bench's six runs then take about 2150 CPU-seconds against 1462, and
the agreement command, the longest pole of the CI run, about 500 s more (its
twelve dc runs 107 to 149 s each against 74 to 101 s). With the change the
agreement figure reads 0.379 %FS at tt (0.473 %FS in the CI run of ca97b2b).
Not run: ss_cold and ff_hot, the dc tone ends, the overload bench (no row reads
it), and the other agreement points at both tolerances one by one.

These runs were on the ``dacq`` deck that held S1 with a source. The deck that
drives the real integrator ran once at tt at reltol 1e-6 against its own 1e-5 (on
d8ec555): the 0101 charge that the model takes moved from 0.671 to 0.689 fC, the
0001 and 0111 charges by 0.02 fC and the slope from 3.640 to 3.642 fC. The
model was not run with the tighter charge; its 4096-clock record moved by up to
3.8 dB between charges 0.05 fC apart (above).

Dump node off VCM (not landed)
------------------------------

While b = 0 DAC1 dumps 5 uA into VCM, the reference of both OTAs and the
comparator, and the loop's distortion moved with the VCM source impedance (W13).
Two holders for a dump node of its own were built on a branch and not landed:

- A pfet pair comparing the node with VCM, driving an nfet shunt with a 22 uA
  standing current, a 0.7 pF Miller capacitor with 30 kOhm and 20 pF on the node.
  VCM's mean current with RSTN high fell from 3.29 uA to 0.15 pA (tt, 0.37 FS) and
  the start and wake-up were unchanged, since DAC1 still flows into VCM while RSTN
  is low. It added 24 uA of supply current, which with the larger OTA1 left the
  IP at 0.298 mA at tt against the 0.3 mA limit, and the charge per 0101 pulse in
  the old ``dacq`` deck went from -0.61 to -1.11 fC at tt (with 1 pF on the node
  -7.8 fC, since both DAC1 switches conduct for about 2 ns and the falling gate
  pulls the node down 20 mV, which S1 then refills). It holds the node at VCM,
  which leaves the charge that follows the input in place.
- A holder whose reference input is S1, with the node capacitor (5 pF) as its
  dominant pole and a 4.8 uA balance current into the node while b = 1, so that
  the shunt carries about 5 uA in both states (6.4 uA of supply current, phase
  margin 74 to 79 degrees). The charge per pulse lost its slope (0.34, 0.56 and
  1.09 fC over the full scale at ff_hot, tt and ss_cold) but its constant part
  moved with the corner (-0.2, 2.1 and 3.8 fC), which the model reads as about
  71 dB at ss_cold, and with RSTN low DAC1 settled at 38 uA at tt (16 to 48 uA
  over the corners) in the ``wakeup`` bench, whose row reads only the settling
  time. The cause of the second was not found.

The dump node stays on VCM in the IP for now, W13 and W19 stay open, and the VCM
pin's source impedance is not stated yet.

An isolation cascode between DAC1's output node and its steering switches was
tried too (a W=20 L=0.5 pfet sharing the Wilson output cascode's gate, switches
cut from W=10 to W=4, their wells on the output node; branch only). The output
node's gain from the switch side fell from about 0.9 to 0.012 and the S1 window
at ss_cold moved from 1.598 to 1.570 V at its top, but the slope stayed at 2.40,
3.03 and 2.53 fC at tt, ss_cold and ff_hot, with -0.54 to -0.67 fC at 0101. The
output node still swung 30 mV at each edge: with the switch wells on it, the off
switch's gate couples the full logic swing into it. With the switch wells moved to
the switch-side node the slope read 2.77 and 3.22 fC at tt and ff_hot (``signoff
sim dacq`` on a copy of 49016e7), no better, so the output node's capacitance is
not the whole story: the switch node's own charge and S1's step at each edge stay.
The model reads about 70 to 71.6 dB with these charges.

Failures met in the record and the charge deck:

- The first full records (ff_hot, 50 uA) ran for two hours and then failed in
  tools/looptone.tcl: the deck echoed the tone as 1953.12 Hz, six digits, which
  misses bin 4 of 4096 by 1e-5 of a bin against the 1e-6 that tools/sndr.tcl
  requires. The deck now writes the tone's bin and the script works out the tone
  from it; the finished runs were read again from their BS traces.
- The first copy of the ``dacq`` deck with the real integrator put the ammeter
  in series with S1 but left the DAC on S1 itself, so every charge read zero.
  The DAC now drives the ammeter's far side.
- The first model run of the new deck failed, because the ``model`` command reads
  bench/dacq.spice from the working tree while it runs and the deck was edited
  meanwhile. Long runs now start from a copy of the tree at a commit.
