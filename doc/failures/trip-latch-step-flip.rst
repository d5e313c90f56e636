A latch flipped by one simulator step
=====================================

In the first fw run at ss_cold, trip rose from 0 to 1 about 20 ns after the strobe fell at the end of the period that decided the sixth sample. Set and reset were both low, every comparator rail was high and fw had not moved, so nothing in the circuit drove the latch. The latch went from one state to the other in a single accepted step of 1.1 ns that followed steps of 2.5 to 4 ns, and its nodes q and qb, about 3 fF each, moved by 1.5 V in that step. The bench counted it as a decision lost before the next sample and as an extra transition (errors = 2). The runs at tt and ff_hot were clean.

ngspice judges a step by the truncation error of the charge on each capacitance, with an absolute floor of chgtol = 10 fC. A 1.6 V jump of a 3 fF node moves about 5 fC, under that floor, so a Newton solution that had fallen into the other state of a bistable was accepted as a valid step. The flip is the simulator's:

- the same deck with ``.option chgtol=1e-16`` keeps trip at 0 through that period;
- so does the same deck with 10 fF added on q and qb, every decision and transition otherwise unchanged;
- the run is repeatable with signoff's start-up file, while a hand run without ``ngbehavior=hsa`` gave held outputs 4.5 mV apart and no flip, so the step sequence decides it.

Fix: both latches of duragc_trip carry a 20 fF MIM capacitor (W = L = 3 um) on each of their nodes, q and qb of the trip latch and xb and fw_eff of the fw latch. A jump of either latch now moves more than 30 fC, which the truncation-error test rejects. No flip was seen in the fw latch; its capacitors follow the same reasoning. The fw bench then passes at ss_cold. With the comparator of that run, the capacitors delayed trip after the strobe from 0.6 to 1.0 ns to 0.9 to 1.4 ns at tt, and from 1.1 to 2.2 ns to 2.0 to 3.0 ns at ss_cold. agc_ctrl reads trip at the falling edge of clk, microseconds later. The capacitors are part of the cell and stay when it is drawn.

A tighter chgtol in the configuration would cover every latch of the project, at a cost in CPU that was not measured.
