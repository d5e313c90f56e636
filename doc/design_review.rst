Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation from three sides (ordinary operation, limits and mode changes, budgets) and one general pass. Ten faults were shown. Nine were fixed in the plan and one was deferred. The table gives each fault with the test or run that covers it in the first cut, and that run's result. Figures are from the schematic netlists unless a row says otherwise.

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
     - stab bench (a25_db, droop_pct) and sfdr bench at every corner. The opamp gives 78.1 to 79.0 dB at 0.25 V per side with 8 to 10.5 % droop, and SFDR is 87.6 dB at worst (ss_cold). A hand-run sweep of a SPICE copy of the opamp with the same sizes at the 85 C, 1.62 V crossing gave 74.1 dB at the edges with 14 % droop at all three process corners, so the droop target is missed there. That sweep is not part of CI and the crossings stand in signoff/pending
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
     - The first clock generator cost 13 s of CPU per period and was replaced (doc/failures/clkgen-cpu.rst). A channel period then cost about 8 s of CPU at tt alone with a 20 ns step limit, and 11 to 12 s at tt and ss_cold with a 50 ns limit while eight runs shared the machine. The SFDR record takes 14 to 16 minutes a corner, over the 5 minute aim. make sfdr-reltol reruns it at 1e-5 and 5e-6 but has not been run yet (signoff/pending)
   * - 5
     - The switched-capacitor CMFB has no DC path, so after 3 periods 30 to 51 % of its error remains
     - risks sfdr, offset, gain, main
     - Measure only after the warm-up that the start-up bench shows, check once that doubling it moves nothing
     - startup bench: the output is valid from the second sample at every corner. The transient benches warm up for 6 to 8 periods. The doubling check has not been run yet (signoff/pending)
   * - 6
     - The main bench never came near the threshold, and kickback on a reference behind 1 kOhm moves the trip point by about 10 mV
     - risks main
     - Held samples at vth plus and minus 20 mV at every corner, 0.5 pF of decoupling on each reference inside duragc_cmp, low-VT input pairs
     - main bench at every corner, with no wrong decision and 8 trips at each corner. The 0.5 pF decoupling and the low-VT pairs were not enough: a plain two-pair StrongARM moved its trip point by up to 44 mV for 20 mV of common mode, and the first cut boosts its tail below vss, which breaks the stress rule (doc/failures/comparator-common-mode.rst)
   * - 7
     - With a decoder latch open through p1, a code change 20 ns before p1e falls gives a gain of 8.5 instead of 9
     - risks gain
     - duragc_dec registers k on the rising edge of p1
     - main bench's late step from k = 7 to 8, no error at any corner
   * - 8
     - With attack = 0, one overload lowers k twice
     - risks agc_reach and agc_quiet
     - Trips ignored for max(attack + 1, 2) samples after each change
     - agc_ctrl and the model are not built yet (signoff/pending)
   * - 9
     - At ff_hot the boosted gate reaches 3.0 to 3.8 V against the substrate, and a single pull-down cascode sees about 2.3 V
     - costs margin (reliability)
     - Rule per device for VGS, VGD and VDS, the main switch's gate to bulk excepted, pull-down cascode as a stack of two
     - stress bench at ff_hot, the project's own row. The bootstrapped switch's devices stay at or below 2.04 V in its own bench. In the channel 44 devices pass 2.08 V: 18 in the comparator (2.48 V at worst, from its boosted tail) and the rest in the clock generator, the decoder, the array and the CMFB (2.12 to 2.18 V), so the row is missed
   * - 10
     - An asymmetric waveform with held peaks of +0.45 V and -1.2 V never trips
     - costs margin, no row
     - Deferred to a full-wave mode, half-wave detection stated in the plan and the datasheet
     - The model's asymmetric-waveform case is not built yet (signoff/pending)

The review also found the output held in the gap after p2, where the comparator fires. That is false: when p2 ends, switch charge reaches the floating summing nodes, and the opamp, now open loop, moves the output by tens of millivolts. The main bench showed wrong decisions at tt, and the comparator now decides on the output stored at the end of p2 (doc/failures/comparator-gap-hold.rst).
