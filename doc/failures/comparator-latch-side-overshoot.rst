Latch-side node pushed towards vdd at the start of p2
======================================================

In the rebuilt comparator, p2 and p2e first rose together on the fall of tap2. The p2 driver is the stronger one, so the input switches closed before the latch-side switches, and the output-side plates moved from the threshold to the new output while the latch-side nodes still floated. In a scratch run at tt (duragc_cmp and duragc_clkgen schematics, outputs at the rails with the polarity swapped between samples, 0.8 V threshold) lp reached 1.72 V against a 1.80 V supply, 40 mV above the level that alpha sets, and a full swing of the output would have taken it past vdd.

Fix: p2e is clk inverted, so the latch-side switches close when clk falls, one delay stage before p2 rises, and the latch-side nodes are on vcm before the output-side plates move. In the same run lp then peaked at 1.68 V.
