Simulator step errors at a clock edge
=====================================

In the warm-up check of the gain bench (tt, extracted array), the run with eight warm-up periods gave r16 = -0.227 % against -0.129 % with four, while every other code agreed within 0.0003 %. The held output of that last sample was quiet through the hold and then fell by 0.9 mV within 1 ns of the clock edge that ends it, and recovered only partly before p2 fell. At the same edge of every other period the output moves by less than 1 uV. Around that edge the simulator took steps of 0.38 and 0.62 ns, where it takes 0.02 to 0.2 ns at the other edges, and the truncation-error test accepted them. The error is the simulator's, not the circuit's:

- with the run's end moved 0.4 us later, the same sample gives the same error (-0.228 %);
- with trtol = 1 in place of the default 7, the same run gives r16 = -0.129 %, equal to the run with four warm-up periods, at 51 % more CPU (658 s against 436 s).

The sfdr bench shows the same thing. In its record at tt, 63 of the 64 held samples lie within 0.17 mV of a fitted sine with its second and third harmonics, and one (the 19th) is 0.66 mV off, after a clock edge crossed in steps of 0.38 and 0.62 ns. That one sample sets the spur, which is why SFDR reads about 83 dB at reltol 1e-4 and 97 dB at 1e-5 (doc/records/sfdr_reltol.txt).

Not changed. Such an error is at most about 1 mV in a held sample, far inside the margins of every row (SFDR is 17 dB above its limit, and one sample off by 0.5 mV moves one ratio of one mismatch sample by 0.1 %). A tighter trtol would remove it at half as much CPU again, against the budget of doc/cpu.rst. A figure that rests on a single sample, such as a spur or the worst code, should be read with this in mind.
