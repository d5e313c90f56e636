duragc datasheet
================

duragc is a fully differential switched-capacitor sample-and-hold for SKY130 with a programmable gain of N = k + 1 (k = 0 to 15) and a discrete-time level detector. It runs from 1.62 to 1.98 V and samples at 100 kS/s. Each sample is taken in the first half of the clock period and held, multiplied by N, for the second half. The level detector compares every held sample with a threshold, in one polarity or both, and the gain-code controller agc_ctrl lowers k on an overload and raises it again after a programmed number of quiet frames. The capacitor array with its unit switches is a drawn and extracted hard macro.

Block diagram
-------------

::

               clk ─► clkgen ─► p1 p1e p2 p2e pth strobe (and complements)
    vinp ─1k─► bootsw ─► busp ─┐                       ┌─► voutp ─► 1 pF
                               array ─ sump/sumn ─► ota ┤   (cmfb on the outputs)
    vinn ─1k─► bootsw ─► busn ─┘                       └─► voutn ─► 1 pF
    k[3:0] ─► dec (registered at p1) ─► sel[15:1]     voutp/n, vthp/n ─► cmp  ──┐
    ibias ─► bias ─► ota, cmfb                        voutn/p, vthp/n ─► cmpn ──┴► trip (fw) ─► trip
                                                      trip ─► agc_ctrl ─► k[3:0]

The input is sampled on the bottom plates of N of the 16 unit capacitors (200 fF each) through constant-VGS bootstrapped switches, while the folded-cascode opamp is autozeroed in unity gain. In hold the two input buses are shorted, the sampled charge moves onto the feedback unit, and the output is N·vin / (1 + 1/(A·beta)). All 16 units stay on the summing nodes at every code, so beta, the loop gain and the settling do not depend on the code. Two comparators sample the held output on their own capacitors at the end of hold and decide early in the next sample phase, one for positive and one for negative peaks. The second is strobed only in full-wave mode.

Pins
----

The channel, duragc_chan:

========= ========= ==========================================================
Pin       Direction Function
========= ========= ==========================================================
vdd, vss  supply    1.62 to 1.98 V
vinp/vinn input     Differential input, common mode at vcm
voutp/n   output    Held differential output, 1 pF load per side
vcm       input     Common-mode reference, vdd/2
vthp/vthn input     Detector threshold, vthp - vthn from 0.2 to 0.8 V, centred on vcm
ibias     input     Bias current, 10 uA into the pin
clk       input     Sample clock, 100 kHz, 50 % duty, high samples and low holds
k[3:0]    input     Gain code, N = k + 1
fw        input     Detector mode, 0 for half-wave and 1 for full-wave. It may change at any time and acts from the next strobe
trip      output    Detector decision, high when the held voutp - voutn exceeds vthp - vthn, or with fw = 1 when voutn - voutp does
========= ========= ==========================================================

The controller, agc_ctrl:

=================== ========= ===== ===========================================================
Pin                 Direction Width Function
=================== ========= ===== ===========================================================
clk                 input     1     The channel's clk; every register updates on its falling edge
rst_n               input     1     Asynchronous reset, active low, sets k = 15
trip                input     1     The channel's trip
agc_en              input     1     AGC mode when high, k follows k_set when low
k_set               input     4     Code in manual mode
attack              input     4     Hold-off window W = max(attack + 1, 2) samples after each change
release_frames      input     8     A rise needs release_frames + 1 quiet frames of 128 samples
k                   output    4     Gain code to the channel
=================== ========= ===== ===========================================================

Operating conditions
--------------------

============================== ======================================
Condition                      Range
============================== ======================================
Supply                         1.62 to 1.98 V
Temperature                    -20 to 85 C
Sample rate                    100 kS/s
Source impedance               1 kOhm per side
Load                           1 pF per side
Full scale                     1 V differential at the output
Threshold vthp - vthn          0.2 to 0.8 V, default 0.5 V
Bias                           10 uA
============================== ======================================

The corners of the characteristics below are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

Timing
------

============================================= ===================================================
Event                                         Timing
============================================= ===================================================
p1 (sample)                                   clk high, 5 us less the gaps
p2 (amplify and hold)                         clk low, about 4.98 us
Gaps between p1 and p2                        at least 5 ns
p1e, end of sampling                          falls at least 2 ns before p1
p1e, autozero closing                         rises about 1 ns after p1 (1.0 ns at ff_hot)
p2e, comparator's sampling instant            falls before p2
Held output defined                           until clk rises
strobe                                        early in p1, once the threshold has settled
trip valid                                    from 60 ns after the strobe to the next strobe, for 20 mV or more from the threshold
fw                                            latched while the strobe is low, so a change acts from the next strobe
k registered by the channel                   rising edge of p1; k stable from 20 ns before to 5 ns after
Select lines settled                          8 ns (ff_hot) to 17 ns (ss_cold) after p1 rises
k and trip in agc_ctrl                        falling edge of clk
============================================= ===================================================

The output moves once p2b rises, before p2 falls, as the hold-phase switches begin to open, so the next stage must take the held output before clk rises. The comparators sample it when p2e falls, before that movement.

The channel registers k at the start of sampling, so a new code takes effect on the next sample. agc_ctrl captures trip and updates k on the falling edge of clk, half a period away from the channel's capture. A trip therefore acts on the second sample after the one that caused it. In the fw bench, whose samples lie 20 mV or more from the threshold, trip settled 15 to 37 ns after the strobe at tt and up to 56 ns after it at ss_cold, because the comparator's tail switch is slow on purpose (doc/failures/comparator-strobe-kick.rst).

Level detector
--------------

Each comparator samples the held output at the end of p2 on two 200 fF units per side, applies the threshold on pth and decides with a StrongARM latch when the strobe rises. xcmp decides voutp - voutn > vthp - vthn and xcmpn, with crossed inputs, voutn - voutp > vthp - vthn. The one SR latch in duragc_trip drives trip. It is set when any enabled comparator decides above and reset only when every enabled comparator has decided below, so trip moves at most once per strobe.

== ========================================================== =====================
fw trip is 1 when the held output                             xcmpn
== ========================================================== =====================
0  voutp - voutn > vthp - vthn (half-wave)                    sampling, not strobed
1  voutp - voutn > vthp - vthn or voutn - voutp > vthp - vthn strobed
== ========================================================== =====================

fw is latched while the strobe is low, and the strobe of xcmpn is taken from a delayed copy of the strobe, so a change of fw in the middle of a hold or a few nanoseconds before a strobe gives neither a runt on xcmpn's strobe nor a stale decision on trip. xcmpn samples in both modes, so the load on the outputs does not depend on fw. Its latch draws no current with fw = 0, and the supply power of the two modes differs by 0.1 uW at tt (191.8 and 191.7 uW) and by 0.3 uW at ff_hot (fw bench, extracted array and schematic netlists of the other cells).

The trip point under mismatch comes from the cmp_mm bench, in which two comparators, one wired as xcmpn, run alone with the clock generator's phases and each finds its trip point by bisection to 0.25 mV at thresholds of 0.2 and 0.8 V, in 30 fixed-seed samples at tt. Its figures are in the characteristics below. The input pair is a regular-VT pair of W = 8 um, L = 6 um, whose vth mismatch dominates, and the latch pairs of W = 4 um, L = 1 um contribute about a sixth of it.

Overload
--------

An input driven to the rails saturates the channel without overstressing it. duragc_clamp holds each summing node inside the rails with low-VT devices whose gates sit at replica biases. A clamp carries hundreds of microamperes with its node near a rail and about a picoampere with it near vcm, and its two replica branches draw 3 uA at ibias = 10 uA, scaling with the bias. The overload bench, at code 16, takes half-scale samples of both signs, five samples with the inputs at opposite rails, the same half-scale samples, the other polarity's five, and the half-scale samples again. Each of the first two samples after an overload must lie within 1 mV of the same sample before it (row overload), and the summing nodes must stay 50 mV or more inside the rails (row overload_rails). The figures are in the characteristics below.

The clamps' leakage is part of the droop row. In six fixed-seed mismatch samples of the settle bench at ff_hot (extracted array, schematic cells, run outside CI) the droop read 8.3 to 16.0 mV/ms, against 9.7 mV/ms without mismatch and the limit of 20.

Every device stays at or below vdd + 5 % in the stress bench at ff_hot, whose inputs swing from rail to rail with 1 ns edges while k steps through 15, 0, 15, 7 and 8.

Electrical characteristics
--------------------------

Every figure comes from the last whole sign-off run (``make check``). The channel benches simulate the extracted array with the schematic netlists of the other cells. The model figures come from the Python model, whose parameters are taken from block runs of the same netlists at the same corner. The noise figure is an estimate from .noise and kT/C, because ngspice has no periodic noise analysis. Limits are the specification's, except the comparator, full-wave, asymmetric-record, droop, stress and array rows, which are the project's own. The channel benches run in full-wave mode (fw = 1), except the fw bench, which runs both modes.

.. key parameters: generated by make results

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench, netlist
   * - Held or detector errors at code 8
     - 0
     - 0
     - 0
     - 0
     - main, extracted array, other cells schematic
   * - Gain error, worst of 16 codes (%)
     - 2
     - 0.1781
     - 0.168
     - 0.197
     - gain, extracted array, other cells schematic
   * - Settling error, 1 V step at code 16 (mV)
     - 1
     - 0.05561
     - 5.371
     - 0.009152
     - settle, extracted array, other cells schematic
   * - Droop of the held output at code 16 (mV/ms)
     - 20
     - 0.02061
     - 119.7
     - 9.735
     - settle, extracted array, other cells schematic
   * - SFDR, 1 Vpp at code 1 (dB)
     - 66 min, 72 stretch
     - 111.9
     - 75.66
     - 93.12
     - sfdr, extracted array, other cells schematic
   * - Input-referred noise at code 16, estimate (uV)
     - 120
     - 78.15
     - 62.54
     - 94.38
     - noise, extracted array, other cells schematic
   * - Power (uW)
     - 500 at tt
     - 197.6
     - 
     - 
     - main, extracted array, other cells schematic
   * - Offset, mean and 3 sigma of 30 samples (mV)
     - 2, stretch 1
     - -0.0461 to 0.0436
     - 
     - 
     - gain, extracted array, other cells schematic
   * - Gain ratio sigma, worst code, 30 samples (%)
     - 0.3
     - 0.05193 (code 1)
     - 
     - 
     - gain, extracted array, other cells schematic
   * - Phase margin, worst loop (deg)
     - 60 min
     - 84.87
     - 63.82
     - 85.27
     - stab, extracted array, other cells schematic
   * - Samples from the supply ramp to a valid output
     - 10
     - 2
     - 1
     - 2
     - startup, extracted array, other cells schematic
   * - Comparator trip point against the threshold (mV)
     - 5
     - 1.241
     - 1.241
     - 0.9845
     - cmp, extracted array, other cells schematic
   * - Comparator nodes outside the rails (mV)
     - 0
     - 98.02
     - 92.43
     - 104.6
     - cmp, extracted array, other cells schematic
   * - Comparator trip point under mismatch, mean and 3 sigma of 30 samples, both comparators at 0.2 and 0.8 V (mV)
     - 10
     - -5.09 to 4.19
     - 
     - 
     - cmp_mm, extracted array, other cells schematic
   * - Wrong decisions and extra trip transitions, both detector modes, code 1
     - 0
     - 0
     - 0
     - 0
     - fw, extracted array, other cells schematic
   * - Largest device voltage above vdd (%)
     - 5 at ff_hot
     - 
     - 
     - 4.087
     - stress, extracted array, other cells schematic
   * - Held sample after an overload at the rails against the same sample before, code 16 (mV)
     - 1
     - 0.01461
     - 0.05416
     - 0.01821
     - overload, extracted array, other cells schematic
   * - Summing nodes inside the rails during the overload (V)
     - 0.05 min
     - 0.09016
     - 0.06777
     - 0.1536
     - overload, extracted array, other cells schematic
   * - Array code ratio error, worst code and side (%)
     - 0.3
     - 0.04034
     - 0.03562
     - 0.04603
     - array, extracted layout
   * - Array p against n, worst code (%)
     - 0.1
     - 0.03541
     - 0.03224
     - 0.03704
     - array, extracted layout
   * - Array area (um2)
     - reported
     - 19602
     - 
     - 
     - array, extracted layout
   * - Model against transistors, gain at codes 1, 8 and 16 (%)
     - 0.5
     - 0.04949
     - 0.3294
     - 0.05471
     - model, Python model with block runs of the extracted array and schematic cells
   * - Samples from a 20 dB step to the settled code, worst of both modes and attack 0 and 15
     - 1024
     - 503
     - 503
     - 503
     - model, Python model with block runs of the extracted array and schematic cells
   * - Trips after the code has settled, worst of both modes and attack 0 and 15
     - 0
     - 0
     - 0
     - 0
     - model, Python model with block runs of the extracted array and schematic cells
   * - Samples beyond full scale after the code has settled, asymmetric record, full-wave
     - 0
     - 0
     - 0
     - 0
     - model, Python model with block runs of the extracted array and schematic cells
   * - agc_ctrl codes differing from the model's
     - 0
     - 0
     - 
     - 
     - ctrl, RTL, Icarus
   * - agc_ctrl unknown output bits after reset
     - 0
     - 0
     - 
     - 
     - reset, RTL, Icarus
   * - agc_ctrl route and DRC violations
     - 0
     - 0
     - 
     - 
     - flow, routed layout, OpenROAD
   * - agc_ctrl worst setup slack, slow and fast, 5 % derate (ns)
     - 0 min
     - 3996
     - 
     - 
     - flow, routed layout, OpenROAD
   * - agc_ctrl worst hold slack, slow and fast, 5 % derate (ns)
     - 0 min
     - 0.2042
     - 
     - 
     - flow, routed layout, OpenROAD

.. end of key parameters

The settle bench reads each held value 2 ns before p2's midpoint, after the held output's end when clk rises (Timing). In a run of the settle deck at ss_cold outside CI with p2b, p2e and clk saved as well (extracted array, other cells schematic), p2b has begun to rise by that read and the output has moved about 3 mV, so the settling and droop figures at ss_cold show the end-of-hold switching and not settling. Read 1 ns before clk rises in that run, the settling error is 0.0023 mV and the droop 0.048 mV/ms.

The controller's rows come from its own benches, which no corner enters, and from its layout flow, which times a slow and a fast corner.

Gain error against code at the three corners:

.. image:: plots/gain_error.png

Spectrum of the 64-sample SFDR record at code 1 and 1 Vpp:

.. image:: plots/sfdr_spectrum.png

Differential output through the hold after a 1 V step at code 16:

.. image:: plots/settling.png

Model
-----

``model/channel.py`` computes each held sample from charge balance on the summing node, Cs·vin = Cf·vout + Csum·e(vout), where Cs is the sampling capacitance of the code, Cf the feedback unit, Csum all that loads a summing node, and e(vout) the opamp input that holds the output at vout, less the offset that autozero stores. Settling is slewing at the opamp's slew current followed by a single pole with tau = C_L / (beta·gm), and droop is the leakage into the summing nodes over Cf. Each held sample carries noise from the charge frozen on the summing nodes at the end of sampling and from the opamp in hold. For records with mismatch, every unit capacitor is drawn on its own with the kit's MIM sigma of 0.47 % over the square root of its area in um².

The model bench (``benches/model_bench.py``) takes these parameters at each corner from block runs of the same netlists as the channel benches:

============================ ==============================================================================
Parameter                    Block run
============================ ==============================================================================
e(vout), offset              opamp with its bias in resistive feedback, output common mode held, dc sweep
gm, own load                 opamp gain at 1 MHz with 1 pF and 2 pF loads
Slew current                 opamp with its outputs held at vdd/2 and its inputs 0.2 V apart
Cf, Cs of each code, Csum    extracted array alone, charge moved by steps on the outputs, buses and summing nodes
Sampled charge, hold noise   .noise of the sampling and hold configurations (the noise bench)
Leakage                      extracted array in hold, outputs at 1 V differential, operating point
Trip points                  both comparators, one wired as xcmpn, with the clock generator's phases, bisection at 0.5 V over 1 V either side
Comparator load              a third comparator held in p2, current under input ramps of both signs
============================ ==============================================================================

The same bench runs the channel's transistors at codes 1, 8 and 16 and prints the worst difference of gain between model and transistors (row model_gain). It then runs the AGC records with the model and the cycle-exact copy of the controller in ``model/agc.py``. The switch charge that sets the transistor offset is not in the model, so the offset figure of the characteristics comes from the transistors.

AGC record. A 1 kHz tone whose held peak is 0.45 V at code 16 steps up by 20 dB with release at 255 (longer than the record). The code must reach the highest value whose held peak stays below the 0.5 V threshold within 1024 samples (row agc_reach) and cause no trip afterwards (row agc_quiet). The record runs at attack 0 and at attack 15 in each detector mode, and the rows judge the worst of the four. Attack 15 is the slowest setting, and attack 0 is the one at which a sample taken at the old code could lower k a second time. Both therefore bound the rows, and every other setting lies between them.

.. image:: plots/agc_trajectory.png

Asymmetric record. A 1 kHz waveform whose held peaks at code 16 are +0.45 V and -1.2 V runs for 2048 samples at attack 15 in each mode. With fw = 0 it never trips, the code stays at 16 and its negative peaks pass full scale for as long as it lasts (figure asym_over_fw0). With fw = 1 the controller lowers the code until the negative peaks stay inside the threshold, and no held sample passes full scale after the last change of code (row agc_asym, figure asym_over_fw1):

.. image:: plots/asym.png

SNDR against input level at codes 1 and 16, from 4096-sample records with noise and one mismatch draw (output levels from 60 dB below full scale to full scale). The held output carries about 1.2 mV rms of noise at every code at tt, so code 16 reaches the same SNDR as code 1 with an input 24 dB smaller:

.. image:: plots/sndr.png

Controller
----------

========= ===== ===== ===========================================================
Register  Width Reset Contents
========= ===== ===== ===========================================================
k         4     15    Gain code
holdoff   5     0     Edges left in the hold-off window, loaded with W up to 16
frame     7     0     Sample within the 128-sample frame
tripped   1     0     A trip has occurred in the present frame
quiet     9     0     Quiet frames since the last trip or rise
========= ===== ===== ===========================================================

In AGC mode a trip lowers k by one, down to 0, unless the hold-off window of W samples after the last change is open. Every trip, inside the window or not, marks its 128-sample frame as tripped and restarts the count of quiet frames, so an overload that the window ignores still delays the next rise. After release_frames + 1 quiet frames k rises by one, up to 15. With agc_en low, k follows k_set. The full rules are given in ``doc/agc_ctrl.rst``, and the layout flow in ``doc/agc_ctrl_flow.rst``.

The replay bench drives ``rtl/agc_ctrl.sv`` in Icarus with the trip sequences of model runs (the AGC records at attack 0 and 15 in both detector modes, the asymmetric record in both modes, a burst inside the hold-off window, release 0 and 255, agc_en changes and a reset in mid-frame) and compares every code with the model's (row ctrl_bench). The reset test counts unknown output bits after reset (row ctrl_reset). Placed and routed on sky130hd, agc_ctrl has 208 cells, 26 of them flip-flops, with 2,029 um² of cell area on a die of 5,489 um² (flow bench, routed layout, last whole run). Its worst setup slack is 3,996 ns at the slow corner and its worst hold slack 0.20 ns at the fast corner, both with a 5 % derate.

Layout
------

.. image:: duragc_array.png

The drawn array (``layout/duragc_array.tcl``) holds, per side, 16 sampling units and one feedback unit of cap_mim_m3_1 with their unit switches, in a common-centroid placement with a ring of dummy units. Its area is in the characteristics above. The extracted array passes DRC and LVS and replaces the schematic in every channel bench.

Known limits
------------

* With fw = 0 detection is half-wave, and negative peaks are not seen (asymmetric record above).
* Comparator nodes pass a rail by up to about 0.1 V for under a nanosecond at clock edges (row cmp_rails, in ``signoff/pending``). No device passes vdd + 5 % in the stress run.
* The settle bench reads the held output after the end of hold at ss_cold, so the sign-off run gives no settling or droop figure there (characteristics above). Rows settle and droop stay in ``signoff/pending`` until the bench reads before clk rises.
