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

``make crossings`` runs the shortest bench of every block once at the crossings that the ranges allow, with its own configuration (``crossings/dash_steer.toml``), which CI does not run. The corners are ss at 3.0 V and -40 C with typical passives (``ss_cold``), ff at 3.0 V and 105 C (``ff_hot_low``), ss at 3.0 V and 105 C with ``wcs`` passives, where the unit Vdsat is largest (``ss_hot_low``), ss at 3.0 V and -40 C with ``bcs`` passives (``ss_passives_bcs``) and ff at 3.6 V and 105 C with ``wcs`` passives (``ff_passives_wcs``). ``vddd`` is 1.08 V at the 3.0 V corners and 1.32 V at 3.6 V. The figures below come from that run on the schematic netlists, before the array was drawn, except the power-down figure at ``ff_hot_low``, which comes from the rerun with the fix described in the next note and the extracted array.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale (mA)
     - Wake-up (us)
     - Power-down current (uA)
     - Lowest common node (V)
   * - ``ss_cold``
     - 2.5518
     - 0.693
     - 0.0056
     - 1.62
   * - ``ff_hot_low``
     - 2.5555
     - 0.693
     - 0.0217
     - 1.70
   * - ``ss_hot_low``
     - 2.5536
     - 0.694
     - 0.0148
     - 1.56
   * - ``ss_passives_bcs``
     - 2.5518
     - 0.693
     - 0.0056
     - 1.62
   * - ``ff_passives_wcs``
     - 2.5566
     - 0.692
     - 0.0257
     - 2.22

The ``held_outputs`` bench of the same configuration sweeps all 256 codes with both outputs held at 1.75 V by a bench source, over the 8 fixed-seed mismatch samples, at the slow corner and at ``ss_hot_low``, on the extracted array. Full scale was 2.5433 to 2.5700 mA, INL at most 0.257 LSB and DNL at most 0.226 LSB, so every linearity row holds at the lowest output that the pins must accept. The nominal sweep at the slow corner gave 0.0035 LSB of INL, since a held output removes the bow that the output conductance gives with the load.

The power-down bench at ``ff_hot_low`` failed
---------------------------------------------

The first crossings run stopped the power-down bench at ``ff_hot_low`` at 490 ns with "Timestep too small", trouble with node ``clk``. Every other corner ran.

Cause: the clock reached the logic through a behavioural source that switched between the running pulse and zero on ``time``. The mechanism inside ngspice was not traced further. The same deck with the clock from a piecewise-linear source ran at this corner, and the deck without KLU failed at the same edge.

Fix: the clock is a piecewise-linear source that runs 45 periods and then stays low, so every edge is a breakpoint and the clock stops at the same instant as before. The rerun at ``ff_hot_low`` gave 0.0217 uA. The case stays in CI as the project row ``powerdown_current_low_supply``, the power-down bench at the fast corner with the analog supply at 3.0 V and ``vddd`` at 1.08 V.

The power-down bench lost convergence at the fast corner
--------------------------------------------------------

Once every node had its 1 TOhm to ground, the power-down run at the fast corner stopped at 130 ns with "Timestep too small" on the node ``iref``.

Cause: while the macro is asleep the bench reference drives its 50 uA into the clamp diode, which holds the pin above ``vdda``. When the path switch closes, the pin falls by about 3 V through nothing but a junction, so the node is stiff.

Fix: the bench reference has 0.2 pF of ``cap_cmim`` at its output, as a real reference output would have.

The code sweeps took most of the CI time
----------------------------------------

In the first cut, the ``.dc`` code sweeps of the linearity and gradient benches took 108 to 267 s for one mismatch sample, and the runs of ``signoff run`` summed to about 230 core-minutes against a budget of 140 for the benches of the drawn array.

Cause: the level-shifter latches flip at most code steps, and at each flip Newton fails from the previous code's solution and ngspice falls back to gmin stepping. One sweep at typical took 52,907 Newton iterations with 150 gmin-stepping events even with ``itl2=10``. Sweeping the lower nibble in Gray order halved the iterations at typical but still needed about 80 gmin-stepping events and was slower at the slow corner.

Fix: the codes are stepped in a transient staircase, so every latch flips through its own dynamics. Each code is held for 200 ns and read at the end of its step, because every step kicks ``vcas`` by about 0.1 mV and the bias takes about 150 ns to recover (a 40 ns hold left errors of up to 44 nA). Since only the static end of each step counts, the staircase runs with ``trtol=200`` and a largest step of 40 ns. On the same seeds the staircase agreed with the ``.dc`` sweep within 0.0004 LSB in INL and DNL at every corner, and took 94 to 115 s on the extracted array against 218 to 286 s. The row-order and source-drop figures come from one operating point each, and the transient benches take ``trtol=50``. These times were measured with ``signoff sim`` outside CI on a machine shared with other runs, so they vary by about 30 %. The CI figures are in the README.

The routed front end could not be written to SPICE
---------------------------------------------------

The first run of the stock flow ended with a final netlist that ``synth/gate_to_spice.py`` refused, because some instances had an unconnected output.

Cause: the flow's clock-tree step adds dummy-load inverters to balance the tree, and their outputs drive nothing.

Fix: the clock-tree step runs with ``-dont_use_dummy_load`` (``CTS_ARGS`` in ``synth/flow/config.mk``), so the converter keeps refusing open pins. The routed netlist has 134 cells against 82 after synthesis: 31 port buffers, 9 clock buffers, 8 hold-fix delay cells on the code inputs and a few repair buffers. The wake-up time on it stayed at 0.693 us at typical (``signoff sim``, extracted array).

The glitch impulse moved with the solver tolerance
--------------------------------------------------

The impulse is a few pV s on an 8 mV step, and the first glitch runs at ``reltol=1e-4`` read up to 0.19 pV s away from runs at ``reltol=1e-5``. A looser truncation tolerance (``trtol=50``), as the static benches use, moved it by about 0.6 pV s.

Cause: the area is the small difference between the output and an ideal step, so a level error of a few microvolts over the 30 ns window already counts.

Fix: the glitch deck runs the trapezoidal method at ``reltol=5e-5`` with a largest step of 2 ns and the default truncation tolerance. It agreed with gear at ``reltol=3e-5`` (itself within 0.04 pV s of ``1e-5``) within 0.06 pV s at every corner, and the three runs took 15.1 core-minutes in ``signoff sim`` outside CI.
