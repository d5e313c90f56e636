Gain bench warm-up too short for mismatch samples
=================================================

The gain bench's warm-up was cut from six periods to two after a run at tt without mismatch moved its figures by at most 0.021 % of gain. The next whole sign-off run gave a ratio sigma of 0.235 % at code 1 and an offset of -0.23 to +0.24 mV (mean and 3 sigma), twice the first cut's, and in every sample the ratio errors of all codes moved together with the offset. Two of those samples were rerun from the same decks with six warm-up periods:

=========  ============================  ============================
Sample     Two periods (r1, r16, vos)    Six periods (r1, r16, vos)
=========  ============================  ============================
18         -0.788 %, -0.554 %, 0.200 mV  -0.348 %, -0.100 %, 0.059 mV
5          -0.400 %, -0.307 %, 0.022 mV  -0.238 %, -0.136 %, -0.032 mV
=========  ============================  ============================

With mismatch the CMFB starts from an operating point further from its final one, and two periods leave its error in the samples. The nominal run is no guide for the mismatch samples.

Fix: the gain bench warms up for six periods again.
