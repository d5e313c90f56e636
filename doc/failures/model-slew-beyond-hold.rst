Settling error when slewing outlasts the hold
=============================================

The model's first settling term subtracted the slewing time from the hold time inside the exponential. With a slew rate so low that slewing took longer than the hold, the exponent turned positive and the error grew without bound, where the output should simply stop short by the step less the slew rate times the hold. The known-answer test of a slow opamp showed it.

Fix: the exponent is clipped at zero, and the error is at least what slewing leaves undone at the end of hold. The channel's own parameters slew for well under a microsecond, so no figure of the model bench moved.
