urbsigma datasheet
==================

urbsigma is a current-input, second-order, 1-bit continuous-time delta-sigma
modulator for SKY130 that reads the load current of a power-management chip. The
sensed current enters IIN, a Wilson range mirror scales it to a 5 uA full scale,
and the loop integrates it against a 1-bit DAC referred to IREF. The modulator
delivers a bitstream BS and its clock CLKD on 1.8 V logic at 2 MHz, and a sinc3
decimator by 128 turns the bitstream into 22-bit words at 15.625 kS/s.

The mean of BS is IIN / (k IREF), with k = 1 in the 5 uA range (RANGE low) and
k = 10 in the 50 uA range (RANGE high). The full scale is IREF itself, so the
accuracy of the reading is that of the ratio of IIN to IREF.

Pins
----

=======  =========  ==================  ================================================
Pin      Direction  Domain              Function
=======  =========  ==================  ================================================
VDDA     supply     3.0 to 3.6 V        analog supply
VDDD     supply     1.6 to 1.95 V       supply of the BS and CLKD level shifters
VSS      ground                         common ground
IIN      input      analog              sensed current, sunk by the IP: 0 to 5 uA or
                                        0 to 50 uA. The pin sits at 2.69 V (ff_hot) to
                                        2.85 V (ss_cold), clamped to VDDA by a p-diode.
                                        Source capacitance 0.1 to 10 pF; BS reads low
                                        until the input current has charged it to the
                                        pin voltage (Start-up).
IREF     input      analog              5 uA drawn out of the pin by a sink. The pin
                                        sits at 0.45 V (ss_cold), 1.06 V (tt) and
                                        1.77 V (ff_hot). The pin current is the full
                                        scale (Operating conditions).
VCM      input      analog              summing-node bias, 1.30 V, decoupled on chip
                                        (10 pF); takes the dumped DAC current
CLK      input      VDDA logic          2 MHz; the rising edge samples the loop
RSTN     input      VDDA logic          low forces b = 0, shorts C1 and C2 and starts
                                        the bias chain; hold low through power-up,
                                        for 8 us after VDDA and IREF are valid, and
                                        until the input current has charged the IIN
                                        source capacitance to the pin voltage;
                                        asynchronous, released inside the IP at the
                                        next rising CLK edge
RANGE    input      VDDA logic, static  low 5 uA, high 50 uA full scale
BS       output     VDDD logic          bitstream, 1 while DAC1 feeds the first
                                        integrator; changes tr after a rising CLK edge
                                        (35.4 to 44.5 ns over the corners and the
                                        crossings)
CLKD     output     VDDD logic          CLK through its own level shifter, loaded as
                                        BS; the decimator's clock
=======  =========  ==================  ================================================

Operating conditions
--------------------

=====================================  ==============================================
Condition                              Range
=====================================  ==============================================
VDDA                                   3.0 to 3.6 V
VDDD                                   1.6 to 1.95 V
Temperature                            -40 to 125 C
CLK                                    2 MHz, VDDA swing
IREF                                   5 uA from a sink that holds its current at
                                       the pin voltages above, with in-band noise
                                       well under the IP's own (see below)
IIN source                             100 MOhm or more, 0.1 to 10 pF
=====================================  ==============================================

The full scale is the IREF pin current, so the error of the user's sink at the pin
voltage against the reference current that it copies is a gain error of the
reading, beside the IP's own. A kit nfet sink of W=4 L=8 with a fixed gate moves by
less than 0.5 % between 0.47 and 0.55 V at ss_cold (``dc`` with ``sink=1``), but one
whose gate comes from a matched diode-connected device does not hold its diode's
current within 0.5 % at the ss_cold pin voltage, where it sits at its knee. The
sink's noise is the subject of Performance, below the SNDR table.

The pin voltages above come from the dc bench (IIN) and the wake-up bench (IREF)
at the three corners, recorded in the README. Corners of the sign-off: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high
resistance and capacitance) and ff_hot (ff, 3.6 V, 125 C, low resistance and
capacitance), with VDDD at 1.8, 1.6 and 1.95 V.

Start-up
--------

The bias chain taps the DAC's gate line and does not start by itself, so RSTN
must be held low through the supply ramp. While RSTN is low the DAC current flows
into VCM, both integrators are shorted and a kick current charges the DAC's gate
line. The wake-up time, from VDDA and IREF valid to DAC1 within 0.1 % and every
bias line settled, is 3.0 us at tt and 4.64 us at worst (ss_cold), so RSTN
is specified to stay low 8 us after VDDA and IREF are valid.

RSTN may rise at any phase of CLK. A flop clocked by CLK releases the loop at the
next rising edge, so b stays 0 until tr after that edge and the first DAC pulse
carries the first decision taken with the integrators free. At light load the range
mirror reaches its operating point slowly. At 0.05 FS in the 50 uA range the
64-clock mean after 32 settling clocks reads 4.9 %FS low at ss_cold (0.55 and
0.37 %FS at worst at tt and ff_hot). With RSTN released at 40 us, 36 us after the
supply ramp, the same level read within 0.4 %FS at tt. This is an open item.

The input stage holds IIN near 2.7 V behind a regulated common gate, which
conducts only once the pin is there, and only the input current charges the
source capacitance to that voltage. This takes the source capacitance times the
pin voltage over IIN, by that arithmetic about 110 us for 10 pF at 0.05 FS in the
5 uA range, and BS reads low until it is done. RSTN is therefore to be held low
until then as well as 8 us after VDDA and IREF are valid. The start-up figures in
this section, the dc rows and the transfer were run with 1 pF at IIN. With 10 pF
at IIN and RSTN released 8 us after the supplies, 0.05 FS fails its 2 %FS at tt in
both ranges, not only at ss_cold in the 50 uA range (open item).

The figure below shows the bias lines and the DAC1 current during and after a 4 us
supply ramp at tt. DAC1 is read as the current into the VCM pin, which during the
ramp also charges the on-chip decoupling (about -3.3 uA), and the spikes near 2.5 us
are the kick.

.. image:: wakeup.png

Transfer
--------

Each dc run holds a DC input, releases RSTN, waits 32 clocks and takes the
64-clock triangular-weighted mean of BS. The error against IIN / (k IREF), with
both currents measured at the pins, stays at 0.30 %FS or less from 0.05 to
0.95 FS in both ranges at tt with 1 pF at IIN (``make transfer``, run before the
loop delay moved to its gate capacitor and before the dc deck took KLU, not run
again). At 0.02 FS the loop's pattern
repeats over some 100 clocks, longer than the window, and the decimator's 382-bit
window is needed to read it. At ss_cold 0.05 FS in the 50 uA range still reads
4.9 %FS low after 32 clocks, while the range mirror wakes (open item).

.. image:: transfer.png

Steps
-----

The step bench drops the input from 0.9 to 0.05 FS in 100 ns and raises it again
97 clocks later. 32 clocks after each step the 64-clock mean is within 1.35 %FS
(step down, ss_cold, 5 uA range) and 0.33 %FS (step up, ff_hot, 50 uA range) at
every corner. How far V1 and V2 travel after a step depends on where in the
loop's pattern the step falls: with a loop delay 0.3 ns longer the step down at
ff_hot in the 50 uA range took V2 to 2.75 V and read 1.89 %FS, and the step up
there takes V2 to 0.47 V, under its 0.49 V bound, because for three clocks after
the step the input charges C1 with no DAC1 pulse against it and the 0.5 uA left
at 0.9 FS brings V1 back only slowly (open items). A step at several phases of
the pattern is an open item. The figure shows the loop nodes at ss_cold in the 50 uA range
(``make waves``, made before the loop delay moved to its gate capacitor).

.. image:: step_ss_cold.png

After a release at 0.02 FS at ss_cold the range mirror has not woken within the
window, so V1 rests after two DAC pulses and V2 climbs to its rail (open item):

.. image:: release_ss_cold.png

Performance
-----------

Every row below was judged in the CI run of 2026-12-27 (``signoff run
signoff/urbsigma.toml`` on a clean clone of commit 93ccb77) at tt, ss_cold and
ff_hot, and the worst value is given. "Transistors" means the whole modulator or
the named block with the drawn unit array extracted (capacitance only) and the
other blocks as schematics. Rows marked "project" are the project's own, beside
the specification's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst case
     - Source
   * - DC error at 0.37 FS, typical, both ranges
     - 1 %FS
     - 0.029 %FS
     - tt, 50 uA
     - transistors
   * - DC error at 0.37 FS, every corner, both ranges
     - 2 %FS
     - 0.157 %FS
     - ss_cold, 5 uA
     - transistors
   * - DC error at 0.25 and 0.75 FS (project)
     - 2 %FS
     - 1.27 %FS
     - tt, 0.25 FS, 5 uA
     - transistors
   * - DC error at 0.95 FS (project)
     - 2 %FS
     - 0.331 %FS
     - tt, 50 uA
     - transistors
   * - DC error at 0.02 and 0.05 FS, three release phases (project)
     - 2 %FS
     - 4.94 %FS, missed
     - ss_cold, 0.05 FS, 50 uA
     - transistors
   * - Step from 0.9 to 0.05 FS and back, error 32 clocks after the step (project)
     - 2 %FS
     - 1.73 %FS, at one phase of the loop's pattern
     - ss_cold, step down, 5 uA
     - transistors
   * - V1 and V2 within their swings less 50 mV from the release, 0.02 to 0.95 FS (project)
     - 0.60 to 2.20 V, 0.49 to 2.49 V
     - V2 3.03 V, missed
     - ss_cold, 0.02 FS
     - transistors
   * - V1 and V2 within their swings less 50 mV after the steps (project)
     - 0.60 to 2.20 V, 0.49 to 2.49 V
     - V2 0.079 V after the step up, missed
     - ff_hot, 5 uA
     - transistors
   * - Start-up at zero input from the wrong state
     - 2 %FS
     - 0.032 %FS
     - ff_hot, 5 uA
     - transistors
   * - VDDA current, typical
     - 0.3 mA
     - 0.274 mA
     - tt
     - transistors
   * - Wake-up time (project)
     - 10 us
     - 4.64 us
     - ss_cold
     - transistors
   * - OTA1 DC gain under its real loads
     - 60 dB
     - 63.6 dB
     - ff_hot
     - transistors
   * - First integrator phase margin
     - 55 deg
     - 60.2 deg
     - ff_hot
     - transistors
   * - Second integrator phase margin
     - 55 deg
     - 58.9 deg
     - ff_hot
     - transistors
   * - Input Wilson phase margin, 5 uA range, 0.1 to 10 pF
     - 55 deg
     - 64.9 deg
     - ff_hot
     - transistors
   * - Input Wilson phase margin, 50 uA range
     - 55 deg
     - 80.5 deg
     - ss_cold
     - transistors
   * - DAC Wilson phase margin
     - 55 deg
     - 57.8 deg
     - ss_cold
     - transistors
   * - Wilson output change over +-50 mV, 5 uA range
     - 0.3 %
     - 0.0020 %
     - ss_cold
     - transistors
   * - Wilson output change over +-50 mV, 50 uA range
     - 0.3 %
     - 0.0022 %
     - ss_cold
     - transistors
   * - Wilson output change over +-50 mV, DAC
     - 0.3 %
     - 0.0028 %
     - ss_cold
     - transistors
   * - Range ratio error, 3 sigma of 30 samples, untrimmed
     - +-2 %
     - 1.52 %
     - ss_cold
     - transistors, mismatch
   * - Range ratio error with no mismatch (project)
     - +-0.5 %
     - 0.037 %
     - ff_hot
     - transistors
   * - C1, from the first integrator's transimpedance at 1 kHz (project)
     - 10 to 16.5 pF
     - 11.06 pF
     - ff_hot
     - transistors
   * - Range mirror HD2, 2 kHz at -6 dBFS, 0.1 and 10 pF (project)
     - -80 dBc
     - -85.3 dBc
     - ff_hot
     - transistors
   * - SNDR, 5 uA range, 2 kHz at -6 dBFS, 0.1 and 10 pF
     - 72 dB
     - 73.3 dB
     - ff_hot
     - model
   * - SNDR, 50 uA range
     - 72 dB
     - 73.1 dB
     - ff_hot
     - model
   * - SNDR, 5 uA range (stretch)
     - 80 dB
     - 73.3 dB, missed
     - ff_hot
     - model
   * - SNDR, 50 uA range (stretch)
     - 80 dB
     - 73.1 dB, missed
     - ff_hot
     - model
   * - Model against transistors, 6 levels x 2 ranges
     - 1 %FS
     - 0.379 %FS
     - tt
     - model and transistors
   * - Gain drift, -40 to 125 C (stretch)
     - 0.3 %
     - 0.022 %
     - ff_hot
     - transistors
   * - Decimator testbench failures
     - 0
     - 0
     - 
     - RTL, Icarus
   * - Decimator unknown output bits after reset
     - 0
     - 0
     - 
     - RTL, Icarus
   * - Decimator routing and antenna violations
     - 0
     - 0
     - 
     - OpenROAD flow
   * - Decimator setup slack, 5 % derate
     - 0 ns
     - 189.9 ns
     - ss_100C_1v60
     - OpenROAD flow, OpenSTA
   * - Decimator hold slack, 5 % derate
     - 0 ns
     - 0.26 ns
     - ff_n40C_1v95
     - OpenROAD flow, OpenSTA

SNDR of the model at each corner (worse of 0.1 and 10 pF at IIN, the same CI run):

==========  ===========  ===========
Corner      5 uA range   50 uA range
==========  ===========  ===========
tt          74.4 dB      75.9 dB
ss_cold     75.0 dB      76.3 dB
ff_hot      73.3 dB      73.1 dB
==========  ===========  ===========

The in-band noise of the mirror and the DAC at S1 is 151 to 153 pA at midscale in
the 5 uA range (an estimate from ``.noise``), which alone limits the SNDR near
75 dB. These noise and SNDR figures take IREF from a noiseless source. The DAC
copies IREF one to one, so IREF's own in-band noise passes to the output and must
stay well under the IP's own. A single W=4 L=8 kit nfet sink holds the pin's
compliance, but with its flicker noise the SNDR falls under 72 dB. With the
plan's nominal values and no noise (tests/cases/model_nominal.txt, run once
outside CI) the model gives 83.4 dB with the same tone.

Whole loop on transistors
-------------------------

The whole modulator on transistors, fed the specification's tone with no noise
(``make looptone`` on d8ec555: 200 settling and 4096 recorded clocks, reltol 1e-4,
Hann window, 1 pF at IIN), beside the model on the same record with its noise off:

==========  ==========================  ==========================  ================
Corner      Transistors, 5 uA range     Transistors, 50 uA range    Model, 5 / 50 uA
==========  ==========================  ==========================  ================
tt          78.9 dB, HD2 -93, HD3 -84   78.5 dB, HD2 -82, HD3 -85   83.1 / 76.4 dB
ss_cold     80.3 dB, HD2 -86, HD3 -88   84.5 dB, HD2 -92, HD3 -89   87.0 / 82.1 dB
ff_hot      74.9 dB, HD2 -83, HD3 -77   78.2 dB, HD2 -88, HD3 -81   77.3 / 76.9 dB
==========  ==========================  ==========================  ================

The third harmonic at ff_hot misses the -80 dBc aim, and the model is within 6.7
dB of the transistors, not yet within 2 dB. The spectrum at ff_hot in the 5 uA
range:

.. image:: looptone_ff_hot.png

Spectra
-------

The model's output spectrum at tt (``signoff sim model --corner tt`` on d8ec555, with
DAC1's charge per pulse that follows the input, plotted with ``doc/plots/spectrum.gp``) with the specification's tone (2 kHz
at -6 dBFS about midscale, 131 072 bits, 4-term Blackman-Harris window) and 10 pF at
IIN, in each range:

.. image:: spectrum_low.png

.. image:: spectrum_high.png

Decimator
---------

The decimator is a Hogenauer sinc3 by 128 with 22-bit registers (``rtl/sinc3.sv``).
It is clocked by CLKD and samples BS on the falling edge, 200 ns or more after BS
last changed. A word is the sinc3-weighted sum of the last 382 bits, so all ones
give 2^21 and the word over 2^21 is the bitstream mean.

======  =====  =================================================
Port    Width  Function
======  =====  =================================================
clk     1      CLKD
rst_n   1      asynchronous reset, active low
bs      1      bitstream
data    22     unsigned word, 0 to 2^21
valid   1      one-clock strobe with each new word, every 128 clocks
======  =====  =================================================

The decimator goes through the stock OpenROAD flow on sky130hd
(``flow/run.tcl``), timed at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate. BS is
constrained from 27 to 60 ns after the rising clock, which covers the skew of BS
against CLKD that the edges bench measures (34.8 to 45.7 ns at the corners) and
the loop delay at the crossings.

Layout
------

The matched units of the range mirror and the DAC are drawn as one common-centroid
cell, 293.9 um by 234.3 um, with the output unit, the low-range unit and the mean
of the ten input units on one centroid and the DAC units on another. It passes DRC
(Magic and KLayout) and LVS, and every transistor figure above simulates its
extracted netlist (``signoff run signoff/unit_array.toml`` in the same CI run). The
range switches, loop capacitors, OTAs, bias, comparator and level shifters are
not drawn yet. The picture is drawn from the cell by ``make picture`` (KLayout).

.. image:: unit_array.png

Sources of the figures
----------------------

Figures named "model" come from the real-number model, whose parameters the same
run takes from block simulations at the same corner. "Extracted" figures simulate
the drawn unit array, extracted with capacitance only, in place of its schematic,
with the other blocks as schematics with estimated junction areas and wire loads.
Noise figures come from ``.noise`` on a clocked circuit and are estimates.
