Output-side plates pushed past the rails at saturation
======================================================

The cmp bench drives the held output to the rails in its last samples, so the input switches leave the output-side plates (ap, an) at vss or vdd when p2 ends. Two edges then push a plate a few millivolts past its rail. When p2 ends, p2b rises before p2 falls, so the PMOS of the input switch turns off first and its charge leaves a plate at vdd about 2.5 mV above it. When pth rises, the NMOS of the n side's threshold switch conducts at once from refn, while the p side's plate at vdd waits for its PMOS, whose gate pthb falls one gate delay later. Meanwhile the moving latch-side node pulls the other one along through the input pair and its floating tail, and the floating plate follows its latch-side node by 10 to 17 mV.

The first cut had the same excursions, with rail_sampling_mv at 42 mV at tt, 33 mV at ss_cold and 19 mV at ff_hot in the present cmp bench. A 50 fF capacitor from each plate to vss halved the rise at the pth edge. With it the figure is 12 mV at tt and at ss_cold (ap reaches 1.632 V against 1.62 V) and 2.8 mV at ff_hot (ap dips to -2.8 mV as the NMOS input switch turns off at vss). The latch-side nodes lp and ln stay at least 93 mV inside the rails at ss_cold and 184 mV at ff_hot.

Not fixed. A larger plate capacitor would take each output's load in hold beyond 0.5 pF, and the order of p2b and p2 and of pth and pthb is set in duragc_clkgen.
