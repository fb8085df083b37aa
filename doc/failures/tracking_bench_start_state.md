# Tracking bench did not settle from a start at the lock point

## 1. Symptom

The first tracking run at tt started as the loop bench does (reference falling a quarter period in, reset released at 0.5 ns, detector released on the first phi0 rise), with vctl preset to its 30-cycle lock value of 0.775 V and the corrector's controls at their cycle averages. The phase errors over 15 cycles were -719, -488, -233, -41, +77, +129, +139 ps and then fell by about 0.7 a cycle, so the figure (mean of the last five comparisons) read 53 ps against 9 ps after 30 cycles.

## 2. Cause

Two start-up effects, each worth several hundred picoseconds, were found by following the edges, the periods and the controls cycle by cycle.

1. phi0 stays high from the operating point until the first reference fall has passed the corrector, the driver and S0, about 0.75 Tref, so the corrector's pump integrated a long first high time and moved vctrlp and vctrln by about 50 mV. The phi0 period then drifted by up to 125 ps a cycle while the corrector recovered, and the line's delay was off by hundreds of picoseconds over the same cycles.
2. The first edge through the line is compared when the detector is released on the first phi0 rise. Every stage starts that edge from its settled levels, as the note on the tuning bench's first pulse describes, so the edge reads 0.6 to 1.1 ns long at tt and ss and about 0.85 ns short at ff. Its comparison moved vctl by 16 to 29 mV, and a further transient followed in the next two comparisons that grew with the kick (about 60 ps after 16 mV and 150 ps after 29 mV).

## 3. Fix

The reference now falls at once, and reset is released just after the first phi0 rise (1.2 Tref at tt), where the corrector's settled controls are within a few millivolts of each other. The corrector's controls stay shorted until then, the logic starts on the second phi0 rise, and the first comparison is of the second edge. vctl starts below its lock value by the pull of the logic's preset over those two cycles and by the kick of the first comparison. At tt the first comparison now reads about 360 ps, and from the fourth comparison on the errors stay within 7 ps of the 30-cycle figure (-1.8 ps). At ff the corrector's release still leaves one comparison of -1.1 ns, which the run recovers from within ten cycles.
