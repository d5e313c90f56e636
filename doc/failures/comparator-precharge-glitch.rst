Precharge of the StrongARM reset the trip latch
===============================================

In the first sizing with the 48 um² input pair, every fall of the strobe reset trip. When the strobe falls, the low side of the StrongARM (say sn) is pulled up, which turns on the latch device between the high side and its drain node. That drain node had been discharged to 0 V and now carries the large drain of the input pair, so the high side (sp) fell to 0.43 V while it shared its charge, and belowb fell for a fraction of a nanosecond. The mismatch bench reads each decision after the strobe has fallen, so it saw mostly zeros, and its bracket came out inverted.

Fix: each rail NAND has a third input on the strobe (a series device and a pull-up), so both rails are high whenever the strobe is low, whatever the inner nodes do during precharge.
