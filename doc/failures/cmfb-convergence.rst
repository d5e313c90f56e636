Slow common-mode convergence
============================

The first switched-capacitor CMFB had 130 fF sense capacitors and 75 fF refresh capacitors. Against about 0.5 pF of sink gates on vcmfb, a refresh removed about 18 % of a common-mode error per period. From the operating point, where the outputs sit near ground, the common mode was still 70 mV low after 6 periods at tt.

Fix: 100 fF sense and 200 fF refresh capacitors, which remove about 40 % of the error per period. The differential output is within 1 mV of its final value from the third sample in the same run, and the start-up bench measures the whole start from a supply ramp.
