Slow common-mode convergence
============================

The first switched-capacitor CMFB had 130 fF sense capacitors and 75 fF refresh capacitors. Against about 0.5 pF of sink gates on vcmfb, a refresh removed about 18 % of a common-mode error per period. In a scratch transient of the array, opamp, CMFB, bias and decoder with ideal clock phases at tt, started from the operating point where the outputs sit near ground, the common mode was still 70 mV low after 6 periods.

Fix: 100 fF sense and 200 fF refresh capacitors, which remove about 40 % of the error per period. In the same scratch transient the differential output is within 1 mV of its final value from the third sample. The startup bench, which starts from a supply ramp, gives a valid output from the second sample at all three corners (schematic netlists).
