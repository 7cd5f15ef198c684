Design notes
============

Each entry records a design failure met while building the macro, its cause and the fix.

Transient runs with the logic were too slow
-------------------------------------------

The first wake-up run covered 86 ns of a 1.6 us transient in 50 s, so one run would have taken a quarter of an hour.

Cause: ngspice limits the largest time step to the print step when no maximum is given, and a print step of 0.1 ns forced about 12 points a nanosecond through the long stretches where only the bias settles. Device evaluation of the PSP models takes nearly all of the time, so the step count sets the run time.

Fix: every transient gives a print step of 1 ns and an explicit largest step of 1 to 5 ns, and uses KLU. The wake-up run then takes about 8 minutes at the typical corner with the reference core included.

Unit drains sat at the saturation knee
--------------------------------------

With the triode device of the cascode gate stack 2.8 um long, the unit drains sat at 0.35 to 0.49 V over the corners, against a knee of 0.40 to 0.45 V where a unit's current is 1 % below its saturated line.

Cause: the triode device was too strong, so it dropped too little voltage at 10 uA.

Fix: the triode device is 4 um long, which puts the unit drains at 0.44 V (fast, cold) to 0.61 V (slow, hot), rising with temperature as Vdsat does, and keeps the cascode gate at or below 1.75 V.
