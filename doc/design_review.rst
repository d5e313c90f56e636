Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation from three sides (ordinary operation, limits and mode changes, budgets) and one general pass. Ten faults were shown. Nine were fixed in the plan and one was deferred. The table gives each fault with the test or run that covers it, and that run's result. Figures are from the schematic netlists of the first cut unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - SFDR at code 1 with 74 dB of opamp gain and 30 % droop over 0.25 V per side gives HD3 of -67 to -71 dBc, worst at 85 C and 1.62 V
     - risks sfdr, loses the stretch row
     - 74 dB or more at the swing edges with at most 10 % droop, sized at the 85 C, 1.62 V crossing
     - stab bench (a25_db, droop_pct) and sfdr bench at every corner. The opamp gives 78.1 to 79.0 dB at 0.25 V per side with 8 to 10.5 % droop, and SFDR is 87.6 dB at worst (ss_cold). A hand-run sweep of a SPICE copy of the opamp with the same sizes at the 85 C, 1.62 V crossing gave 74.1 dB at the edges with 14 % droop at all three process corners, so the droop target is missed there. That sweep is not part of CI. make crossings (doc/records/crossings.md) now runs the sfdr bench at ff, 1.62 V, 85 C on the extracted array: 83.1 dB (89.4 dB one CMFB revision earlier; one of the 64 held samples is 0.40 mV off a fitted sine with two harmonics and the rest within 0.16 mV, the simulator's step error of doc/failures/edge-step-error.rst), with the stab bench there showing 76.0 dB at 0.25 V per side and 17.5 % droop, so SFDR holds although the droop target of the plan is missed
   * - 2
     - The noise budget left out the folded cascode's loads, which take the total to 110 to 125 uV at ff_hot
     - blocks noise
     - Input pair in weak inversion with 250 uS or more, budget written out at ff_hot, autozero switch under 3/gm
     - noise bench, every term printed. 74.8 uV at tt and 92.6 uV at ff_hot, of which the sampling term is 64.9 and 82.7 uV and the hold term 37.2 and 41.8 uV
   * - 3
     - The 1 V step at ss_cold leaves 0.31 V to each two-device output stack, which puts the cascodes in triode
     - risks settle
     - Sources and sinks at 0.15 V saturation with 0.2 V across them, cascodes in weak inversion, and 60 dB or more at 0.5 V per side at ss_cold
     - stab bench (a50_db) and settle bench at every corner. 63.5 dB at 0.5 V per side at ss_cold, settling error 0.30 mV at worst (ff_hot)
   * - 4
     - The 67-period SFDR record at reltol 1e-5 takes 10 to 34 minutes a corner, and all benches need more CPU than CI has
     - risks sfdr by time-out, and CI
     - SFDR at reltol 1e-4 in CI, the gain bench cut to one zero sample plus one sample per code, cycle cost measured first
     - The first clock generator cost 13 s of CPU per period and was replaced (doc/failures/clkgen-cpu.rst). A channel period then cost about 8 s of CPU at tt alone with a 20 ns step limit, and 11 to 12 s at tt and ss_cold with a 50 ns limit while eight runs shared the machine. The SFDR record takes 14 to 16 minutes a corner, over the 5 minute aim. make sfdr-reltol gave 97.15 dB at both 1e-5 and 5e-6 at tt (doc/records/sfdr_reltol.txt, extracted array with both autozero PMOS fingers standard-VT, one revision before the present one), against 86.3 dB at the CI's 1e-4, so the CI figure is limited by the simulator's accuracy and is conservative. At 1e-4 a single held sample with a step error at a clock edge sets the spur (doc/failures/edge-step-error.rst)
   * - 5
     - The switched-capacitor CMFB has no DC path, so after 3 periods 30 to 51 % of its error remains
     - risks sfdr, offset, gain, main
     - Measure only after the warm-up that the start-up bench shows, check once that doubling it moves nothing
     - startup bench: the output is valid from the second sample at every corner. In the mismatch samples, however, the output common mode took about nine periods to settle, which moved the gain bench's ratios when its warm-up was doubled. With the CMFB's refresh capacitors raised to six times its sense capacitors (doc/failures/cmfb-slow-warm-up.rst), the gain and main benches warmed up for four periods and the settle and sfdr benches for six, and each warm-up moved no figure when doubled. The gain, main and fw benches and the model bench's channel run now warm up for two periods, which moved the ratios of the thirty samples by up to 0.014 % against four in the CI runs before and after (one held sample by 0.030 %), and the worst ratio sigma from 0.09997 % to 0.1043 % (doc/warmup_doubling.rst)
   * - 6
     - The main bench never came near the threshold, and kickback on a reference behind 1 kOhm moves the trip point by about 10 mV
     - risks main
     - Held samples at vth plus and minus 20 mV at every corner, 0.5 pF of decoupling on each reference inside duragc_cmp, low-VT input pairs
     - main bench at every corner, with no wrong decision and 8 trips at each corner. The 0.5 pF decoupling and the low-VT pairs were not enough: a plain two-pair StrongARM moved its trip point by up to 44 mV for 20 mV of common mode, and the first cut boosted its tail below vss, which breaks the stress rule (doc/failures/comparator-common-mode.rst). The comparator was rebuilt after the second review (case 11), and the cmp bench now holds its trip point within 0.8 mV at every corner
   * - 7
     - With a decoder latch open through p1, a code change 20 ns before p1e falls gives a gain of 8.5 instead of 9
     - risks gain
     - duragc_dec registers k on the rising edge of p1
     - main bench's late step from k = 7 to 8, no error at any corner
   * - 8
     - With attack = 0, one overload lowers k twice
     - risks agc_reach and agc_quiet
     - Trips ignored for max(attack + 1, 2) samples after each change
     - model bench at every corner, rows agc_reach and agc_quiet, and the replay of the model's records in the ctrl bench (row ctrl_bench). At tt the 20 dB step settles at code 1, 103 samples after the step at attack 0 and 503 at attack 15, with no trip afterwards. The planted fault that loads the window with attack + 1 makes the replay miss 146 codes, 98 in the half-wave record at attack 0 and 48 in the full-wave one (run of the ctrl bench on a patched copy)
   * - 9
     - At ff_hot the boosted gate reaches 3.0 to 3.8 V against the substrate, and a single pull-down cascode sees about 2.3 V
     - costs margin (reliability)
     - Rule per device for VGS, VGD and VDS, the main switch's gate to bulk excepted, pull-down cascode as a stack of two
     - stress bench at ff_hot, the project's own row, now with 1 ns edges, both phases and thresholds of 0.5 and 0.8 V. The bootstrapped switch's devices stay at or below 2.04 V in its own bench. In the first cut 44 devices passed 2.08 V, 18 of them in the comparator's boosted tail (2.48 V). With the rebuilt comparator, the decoder's RC register clock, the PMOS-only CMFB refresh switches and the extracted array, 121 of 523 devices pass 2.08 V (worst 2.30 V, 16.4 % over), 89 of them array switches whose bottom plates and summing nodes are driven past the rails by rail-to-rail input steps in sampling. The row stays in signoff/pending (doc/failures/stress-summing-node-overload.rst)
   * - 10
     - An asymmetric waveform with held peaks of +0.45 V and -1.2 V never trips
     - costs margin, no row
     - Deferred to a full-wave mode, half-wave detection stated in the plan and the datasheet
     - model bench, figures asym_trips_fw0 and asym_over_fw0: at tt the waveform at code 16 gives no trip in 2048 samples in half-wave mode while 380 of them lie beyond full scale. The full-wave mode of the third review fixes it (row agc_asym: no sample beyond full scale once the code has settled, at code 6 from sample 468, at every corner, against 380 samples with fw = 0)

The review also found the output held in the gap after p2, where the comparator fires. That is false: when p2 ends, switch charge reaches the floating summing nodes, and the opamp, now open loop, moves the output by tens of millivolts. The main bench showed wrong decisions at tt, and the comparator now decides on the output stored at the end of p2 (doc/failures/comparator-gap-hold.rst).

Second review
-------------

The first cut showed that the output does not hold after p2 ends and that its comparator pushed its tail below vss. The detection step, the controller rule and the droop, drawn-array, CPU and verification rows of the plan were revised and reviewed again. Four faults were shown and fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 11
     - Track capacitors that float while the strobe fires move the trip point by about 25 mV at a 0.8 V threshold, from switch charge that adds differentially, and kickback adds about 8 mV
     - blocks the comparator's 5 mV budget
     - Bottom-plate sampling in the comparator on p2e, the threshold applied after p2 on its own phase pth, the strobe one stage later
     - cmp bench at every corner (schematic), row cmp_trip: 0.46 mV at tt, 0.21 mV at ss_cold and 0.79 mV at ff_hot for thresholds of 0.2, 0.4 and 0.8 V with the output common mode 50 mV off vcm. Row cmp_runts: no runt pulse at any corner
   * - 12
     - With alpha = 0.91 a latch-side node reaches -0.05 V or 1.67 V at ss_cold with a 0.8 V threshold and a saturated output
     - breaks the rule that no node leaves the rails
     - alpha of about 0.6 from a 128 fF capacitor to vcm on each latch-side node
     - cmp bench at every corner (schematic), row cmp_rails: the latch-side nodes stay 72 mV or more inside the rails, but the output-side plates pass a rail by up to 42 mV and the SR latch's series nodes and outputs by 130 to 145 mV, each for under a nanosecond at a clock edge, so the row is missed and stands in signoff/pending (doc/failures/comparator-rails.rst)
   * - 13
     - A settling reference read 45 us after the normal sample absorbs 0.9 mV of droop
     - risks settle at ff_hot
     - Reference from holds of 25 us and 50 us extrapolated back to the end of the normal hold, droop reported as its own row
     - settle bench at every corner (extracted array): settling error 0.0022, 0.0033 and 0.0023 mV, droop 0.019, 0.144 and 13.6 mV/ms at tt, ss_cold and ff_hot against a row of 20 mV/ms. The droop at ff_hot comes from the off PMOS of the autozero switch, which is now half standard-VT (doc/failures/settle-reference-droop.rst, doc/failures/autozero-leakage.rst)
   * - 14
     - With the extracted array in every channel bench, CI grows past the 120-minute limit on 2 cores
     - risks CI by time-out
     - The cost of a period profiled and cut, the extracted array replacing the schematic, each bench's CPU recorded
     - doc/cpu.rst. A period cost 24.5 s of CPU before and 18.3 s after in one paired run on a loaded machine, and 8.9 s on an idle one. The step limit, the decoder and the clock generator gave the cut. Device bypass was tried and dropped because it moved SFDR by 8.7 dB (doc/failures/device-bypass.rst). Scratch runs with blocks made ideal showed that the device count and the clock generator's real phase edges set the rest, and no driver size or simulator option that keeps the tolerances was cheaper. A faster CMFB let the gain and main benches warm up for four periods (doc/failures/cmfb-slow-warm-up.rst). The last whole CI run needed 17,371 CPU-seconds and 38 minutes on eight cores, against the budget of 10,000, and the item stands in signoff/pending

Review of the controller rule
-----------------------------

A later reading of the plan against the specification worked one more sequence through the controller. No simulation was made for it. The rule was changed and the case is replayed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 15
     - With attack 15 and release 0, k rises from 7 to 8 and trips are ignored for 16 samples. A burst over the threshold on samples 4 to 13 of the new frame is ignored, the frame counts as quiet, and k rises to 9. Pulses every 128 samples drive k to 15 while each one clips
     - risks agc_quiet, breaks peak hold per frame
     - Every trip, inside the window or not, marks its frame as tripped and restarts the count of quiet frames. The window only stops a trip from lowering k
     - case ctrl_burst_window of the ctrl bench (row ctrl_bench, 0 mismatches) and tests/test_agc.py: k stays at 8 at the end of the burst frame and rises to 9 one quiet frame later

Third review
------------

With every row of the specification met, the plan gained a full-wave detector and a trip point that holds under mismatch, among later additions. The landed channel was measured outside CI and the new part of the plan was reviewed by reading. The faults below are those of the detector, of the CPU ceiling and of device stress. Each was fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 16
     - The StrongARM's input pair of W = 1 um, L = 0.15 um low-VT devices gave a trip point with a sigma of 28 mV at the held output and mean plus 3 sigma of 93 mV in a mismatch run of a widened copy of the cmp bench. One code step at the top moves the held peak by 12.5 mV at a 0.2 V threshold, so the settled code depended on the die by several codes. The cmp bench's bisection spans about 8 mV and could not bracket such offsets
     - blocks the AGC's purpose, no row
     - Rows cmp_offset and cmp_offset_neg (the project's own): mean plus and minus 3 sigma of each comparator's trip point within 10 mV at 0.2 and 0.8 V, 30 samples at tt
     - cmp_mm bench, 30 samples at tt for each threshold (schematic): mean plus and minus 3 sigma from -5.62 to +4.10 mV for xcmp and from -4.69 to +3.43 mV for xcmpn at both thresholds, with a sigma of 1.34 to 1.62 mV against the target of 2 mV, so both rows are met. Without mismatch the cmp bench holds the trip point within 1.24 mV at every corner (row cmp_trip), and the old comparator's figure was 0.79 mV
   * - 17
     - A pair sized for 1.4 mV per device with 200 fF sampling capacitors pulls alpha to 0.5 and reads 11 to 14 mV against the 10 mV row
     - blocks cmp_offset
     - Design target of 2 mV sigma at the held output, with larger matched sampling capacitors and a larger pair, or offset storage
     - Two 200 fF units per side, 200 fF to vcm (alpha about 0.6), a regular-VT pair of W = 8 um, L = 6 um (0.48 mV per device) and latch pairs of W = 4 um, L = 1 um, whose share at the held output is about a sixth of the pair's. A slow tail (W = 0.42 um, L = 2 um) keeps the pair's channel charge from moving the trip point through the threshold switches (doc/failures/comparator-strobe-kick.rst). Each comparator loads each output by about 0.46 pF in hold, and the model's tau with both is 124 ns at tt (model bench). Settle and SFDR at every corner: settling error 0.0037, 0.0016 and 0.0091 mV and SFDR 110.9, 84.7 and 93.6 dB at tt, ss_cold and ff_hot (extracted array, whole CI run)
   * - 18
     - With trip the OR of two separately latched decisions, a sample above +0.4 V followed by one at -0.42 V makes xcmp clear 0.2 to 0.5 ns before xcmpn sets, and trip goes 1, 0, 1 in one strobe
     - blocks cmp_runts on trip
     - One SR latch in duragc_trip, set by any enabled comparator deciding above and reset only when every enabled one has decided below. The comparators export decision rails and hold no latch of their own
     - fw bench at every corner, row fw_decisions: no wrong decision, lost decision or extra transition at any corner, with 6 trips in the 12 judged samples. The planted fault tests/faults/trip_reset_one_side.patch takes the reset from xcmp alone and failed the row with 8 errors at every corner (4 wrong decisions, 3 decisions lost before the next sample and one extra transition). Since the cut of the whole run's CPU (doc/cpu.rst) the fault is run at tt alone, against the row fw_decisions_tt, which it fails with the same 8 errors in a run of the fault with two warm-up periods. A first cut that buffered trip from the latch's other node hid the fault (doc/failures/trip-fault-masked.rst)
   * - 19
     - The planned additions with xcmpn and the extracted core add about 470 period-equivalents and 10 to 25 % to a period, about 32,000 to 38,000 CPU-seconds against 27,000
     - risks CI
     - A short fw bench in place of modes in the main bench, cmp_mm over about 16 mV in 6 steps, a ceiling of 30,000 CPU-seconds and 80 minutes on 8 cores
     - Met in the last run, with the margin resting on the machine. The whole CI run on a clean clone of the detector's commit needed 34,841 CPU-seconds of user time and 86 minutes on eight cores. After two warm-up periods in the gain, main and fw benches, the main record ending after its last judged hold and the duragc_trip fault run at tt, the next whole run needed 26,956 CPU-seconds and 66 minutes, on a machine about a sixth faster by the benches that did not change; at the earlier speed the same work would need about 32,000 CPU-seconds (doc/cpu.rst). A channel period nearly doubled in cost (main bench 432 to 846 s and gain bench 273 to 533 s at tt, each a single-thread run with eight runs sharing the cores) against the 10 % that was planned. The larger comparator alone added 4 % to the time points of a period in a profile run, xcmpn with duragc_trip another 13 % and 16 % more Newton iterations, and the detector now has about 75 more transistors and 25 more MIM capacitors than before (598 devices in the stress count, against 523). The budget of 10,000 CPU-seconds stands in signoff/pending (ci_cpu)

   * - 21
     - The stress fixes of the plan missed the comparator, whose latch gates put four devices at 2.10 to 2.12 V in the cmp bench alone at ff_hot, and eight devices of the bootstrapped switches whose cause was not traced
     - blocks stress
     - Node capacitance on the comparator's and duragc_trip's stack nodes, the bootstrapped switches traced and mended with the summing-node clamps, the clock generator's gate order and the transistor decoder
     - stress bench at ff_hot with k stepped through 15, 0, 15, 7 and 8 (schematic cells, extracted array), row stress: 4.09 % over vdd, no device over 2.08 V of 720, the worst the comparator's xm29 to xm31 at 2.061 V, the drawn array 2.049 V and the decoder 2.040 V. The causes found on the way were the summing nodes driven past the rails (clamps, doc/failures/stress-summing-node-overload.rst), the phase lines of the drawn array kicking each other past the rails (line loads, stress-phase-line-coupling.rst), the bootstrapped switch's hold node following p1b and its turn-off pulling the input down (stress-bootsw-hold.rst, bootsw-turn-off-crowbar.rst), the comparator's precharge and floating stack nodes (stress-comparator-nodes.rst) and the decoder's stacks on a code change (decoder-literal-skew.rst). The planted fault tests/faults/clamp_gate_lost.patch ties the low clamps' gates to vss and is caught by row overload_rails_tt (a summing node at -0.138 V in the overload bench at tt)
   * - 23
     - At ss_cold the settle bench read inside p2b's rise, giving 5.37 mV and 119.7 mV/ms
     - false misses
     - Held output defined until clk rises
     - 0.0023 mV and 0.048 mV/ms read before clk rises outside CI, rows pending
