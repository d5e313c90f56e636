Quiet count after a tripped frame
=================================

The first RTL of agc_ctrl incremented the quiet-frame count at every frame end whose own edge had no trip, even when an earlier edge of the same frame had tripped. A trip cleared the count, but the frame end that followed added one again, so a frame with a trip before its last edge counted as quiet. The Python copy, which tests the frame's tripped flag, gave a different code sequence for the cases with a burst inside a frame.

Fix: the count now moves at a frame end only when the frame's tripped flag is clear (``frame_end && !tripped``). The replay of every case now gives no mismatch, and tests/test_agc.py checks that a trip inside the hold-off window delays the next rise by one frame.
