agc_ctrl gain-code controller
=============================

agc_ctrl sets the gain code k of the channel, whose gain is N = k + 1. In AGC mode it lowers k by one when the level detector reports an overload and raises it by one after a programmed number of quiet frames. With agc_en low, k follows k_set. The logic is ``rtl/agc_ctrl.sv``, and ``model/agc.py`` holds a cycle-exact Python copy (``Controller``) with the closed-loop runner ``run``.

Ports
-----

============== ========= ===== =========================================================
Port           Direction Width Function
============== ========= ===== =========================================================
clk            input     1     Sample clock, 100 kHz; every register updates on its falling edge
rst_n          input     1     Asynchronous reset, active low
trip           input     1     Level detector decision, captured on the falling edge of clk
agc_en         input     1     AGC mode when high, k follows k_set when low
k_set          input     4     Code used while agc_en is low
attack         input     4     Sets the hold-off window W = max(attack + 1, 2) samples
release_frames input     8     Quiet frames before a rise, less one
k              output    4     Gain code, registered
============== ========= ===== =========================================================

The release setting is named ``release_frames`` because ``release`` is a SystemVerilog keyword. The Python model calls it ``release``.

Registers
---------

======== ===== ===== ===========================================================
Register Width Reset Contents
======== ===== ===== ===========================================================
k        4     15    Gain code
holdoff  5     0     Edges left in the hold-off window, loaded with W up to 16
frame    7     0     Sample within the 128-sample frame, free running in AGC mode
tripped  1     0     A trip has occurred in the present frame
quiet    9     0     Quiet frames since the last trip or rise, up to 255
======== ===== ===== ===========================================================

holdoff and quiet are one bit wider than attack and release_frames, so that a window of 16 samples and a count of 256 frames can be held.

AGC mode
--------

Each falling edge of clk is one sample. A trip lowers k by one, down to 0, when holdoff is zero. Every change of k made in AGC mode, down or up, loads holdoff with W, and each later edge decrements it while it is non-zero. Trips at the W edges after a change therefore do not lower k. The window is 2 samples at attack 0 and 1, and 16 samples at attack 15.

A frame is 128 samples. A trip at any edge, inside the hold-off window or not, marks its frame as tripped and clears quiet, so an overload that the window ignores still delays the next rise. At the last edge of a frame (frame = 127), quiet is incremented if the frame had no trip, the trip at that edge included. When quiet reaches release_frames + 1, k rises by one and quiet restarts from 0. The rise loads holdoff as any other change does. At k = 15 the count restarts and k stays at 15. A trip at k = 0 leaves k at 0 and loads no window. The flag tripped is cleared at the start of each frame.

With release_frames at 0 the code rises after every quiet frame (128 samples), and with release_frames at 255 it rises after 256 quiet frames (32768 samples). The comparison is quiet + 1 > release_frames, so lowering release_frames below the present count makes k rise at the end of the next quiet frame.

Manual mode and reset
---------------------

While agc_en is low, k takes k_set at every falling edge, and holdoff, frame, tripped and quiet are held at 0. When agc_en goes high, control starts from the last k_set with the window closed and frame at 0. Taking over is not a change of k, so a trip at the first edge in AGC mode lowers k at once.

Asserting rst_n sets k to 15 and clears every other register at once. The first falling edge after rst_n is released is sample 0 of a frame.

Timing
------

trip is captured on the falling edge of clk, and k changes on the same edge, half a period away from the decoder's capture on the rising edge of the sample phase. In the closed loop, sample n is held at the code of edge n - 1, and its detector decision reaches the controller at edge n + 1. A trip therefore acts on the second sample after the one that caused it. The runner applies this latency and reports a trip when the held differential output is above vth.

Verification
------------

======================= ==========================================================================================================
Case                    Contents
======================= ==========================================================================================================
ctrl_step_fw0_attack0   The model's AGC record: 1 kHz tone held at 0.45 V peak at code 16, then 20 dB more, attack 0, release 255, half-wave
ctrl_step_fw0_attack15  The same at attack 15
ctrl_step_fw1_attack0   The AGC record at attack 0 in full-wave mode
ctrl_step_fw1_attack15  The AGC record at attack 15 in full-wave mode
ctrl_asym_fw0           Asymmetric waveform with held peaks of +0.45 V and -1.2 V at code 16, attack 15, half-wave (no trip)
ctrl_asym_fw1           The same waveform in full-wave mode, which lowers k until the negative peaks stay inside the threshold
ctrl_burst_window       k rises from 7 to 8, then samples 4 to 13 of the next frame overload inside the window
ctrl_release0           Recovery at one code a frame up to 15 and hunting between 11 and 12, attack 15
ctrl_release255         A burst, then 256 quiet frames before k rises, attack 15
ctrl_agc_en             k_set through every code, takeovers with and without a trip, a one-edge manual spell
ctrl_reset              Reset at sample 60 of a frame with the window open, and the recovery after it
ctrl_random             Open-loop random settings and trip rates with a fixed seed, rare resets
======================= ==========================================================================================================

The reset test starts from unknown state with known inputs, asserts rst_n between clock edges and then drives random inputs with a fixed seed for 5000 cycles. The planted fault ``tests/faults/agc_window_floor_missing.patch`` drops the floor of 2 from the window and must fail ctrl_bench.
