Common-mode loop gain from one injection
========================================

The first stability bench broke the common-mode loop at vcmfb with a voltage injection alone. The CMFB side of that break is the sense capacitors and the opamp side is the sink gates, which are of the same size, so a voltage injection alone does not give the loop gain, and in hold the measured gain never crossed 0 dB.

Fix: the common-mode loop takes a voltage and a current injection at the same point, combined as two-injection loop gain. The differential loops keep a voltage injection at the opamp gates, which are far less stiff than the summing nodes.
