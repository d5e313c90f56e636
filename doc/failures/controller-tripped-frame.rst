Quiet count after a tripped frame
=================================

The first Python copy of the controller counted a frame as quiet when its last edge had no trip, even when an earlier edge of the same frame had tripped. The replay of the RTL against the model's cases gave mismatches in the cases with bursts inside a frame, and the RTL, which keeps a tripped flag for the frame, was right.

Fix: the copy now holds the same flag, set by every trip and cleared at the start of each frame, and a frame counts as quiet only when the flag is clear and the last edge has no trip. tests/test_agc.py checks that a trip inside the hold-off window delays the next rise by one frame.
