Design notes
============

Each entry records a design failure met while building the macro, its cause and the fix.

Transient runs with the logic were too slow
-------------------------------------------

The first wake-up run covered 86 ns of a 1.6 us transient in 50 s, so one run would have taken a quarter of an hour.

Cause: ngspice limits the largest time step to the print step when no maximum is given, and a print step of 0.1 ns forced about 12 points a nanosecond through the long stretches where only the bias settles. Device evaluation of the PSP models takes nearly all of the time, so the step count sets the run time.

Fix: every transient gives a print step of 1 ns and an explicit largest step of 1 to 5 ns, and uses KLU. In the ``signoff run`` of the clean-clone CI run recorded in the README, the wake-up runs on the schematic netlists, reference core included, took 382 to 418 s at the three corners.

Unit drains sat at the saturation knee
--------------------------------------

With the triode device of the cascode gate stack 2.8 um long, the unit drains sat at 0.35 to 0.49 V over the corners, against a knee of 0.40 to 0.45 V where a unit's current is 1 % below its saturated line.

Cause: the triode device was too strong, so it dropped too little voltage at 10 uA.

Fix: the triode device is 4 um long, which puts the unit drains at 0.44 V (fast, cold) to 0.61 V (slow, hot), rising with temperature as Vdsat does, and keeps the cascode gate at or below 1.75 V.

The planted park-switch fault stopped the power-down bench
----------------------------------------------------------

With the ``vbias`` park switch left open, every run of the power-down bench ended with "Transient op failed, timestep too small", so the fault produced a crash and no figure.

Cause: at time zero the macro is held in reset, so the ``iref`` path switch is open and ``vbias`` connects to nothing but gates. The node has no DC path and the operating point is singular.

Fix: the power-down deck gives every node 1 TOhm to ground (``rshunt``), which adds 3.3 pA of supply current for each node at ``vdda``. With the fault the bench then read 4.5 to 4.9 uA over the corners (4.8 uA at typical) in the fault rerun of the CI run recorded in the README, on the schematic netlists, because the unit that mirrors the cascode gate branch keeps conducting from the parked ``vp`` node, against 0.0087 uA without it in the CI run recorded in the README.

Runs at the crossings of the ranges
-----------------------------------

The shortest benches were run once outside CI with ``signoff sim`` on the schematic netlists, at the crossings that the ranges allow: the fast corner at 3.0 V, the slow corner at 3.6 V, and the fast corner with ``vddd`` at 1.08 V. Full scale was 2.5556, 2.5530 and 2.5567 mA, and the lowest switch common node was 1.72, 2.14 and 2.26 V. Runs with passives against the transistor corner and with the outputs held at 1.75 V have not been made yet.

The power-down bench lost convergence at the fast corner
--------------------------------------------------------

Once every node had its 1 TOhm to ground, the power-down run at the fast corner stopped at 130 ns with "Timestep too small" on the node ``iref``.

Cause: while the macro is asleep the bench reference drives its 50 uA into the clamp diode, which holds the pin above ``vdda``. When the path switch closes, the pin falls by about 3 V through nothing but a junction, so the node is stiff.

Fix: the bench reference has 0.2 pF of ``cap_cmim`` at its output, as a real reference output would have.
