Design notes
============

Each entry records a design failure met while building the macro, its cause and the fix.

Transient runs with the logic were too slow
-------------------------------------------

The first wake-up run covered 86 ns of a 1.6 us transient in 50 s, so one run would have taken a quarter of an hour.

Cause: ngspice limits the largest time step to the print step when no maximum is given, and a print step of 0.1 ns forced about 12 points a nanosecond through the long stretches where only the bias settles. Device evaluation of the PSP models takes nearly all of the time, so the step count sets the run time.

Fix: every transient gives a print step of 1 ns and an explicit largest step of 1 to 5 ns, and uses KLU. In the ``signoff run`` of the first cut's clean-clone CI run (commit a7784ae), the wake-up runs on the schematic netlists, reference core included, took 382 to 418 s at the three corners.

Unit drains sat at the saturation knee
--------------------------------------

With the triode device of the cascode gate stack 2.8 um long, the unit drains sat at 0.35 to 0.49 V over the corners, against a knee of 0.40 to 0.45 V where a unit's current is 1 % below its saturated line.

Cause: the triode device was too strong, so it dropped too little voltage at 10 uA.

Fix: the triode device is 4 um long, which puts the unit drains at 0.44 V (fast, cold) to 0.61 V (slow, hot), rising with temperature as Vdsat does, and keeps the cascode gate at or below 1.75 V.

The planted park-switch fault stopped the power-down bench
----------------------------------------------------------

With the ``vbias`` park switch left open, every run of the power-down bench ended with "Transient op failed, timestep too small", so the fault produced a crash and no figure.

Cause: at time zero the macro is held in reset, so the ``iref`` path switch is open and ``vbias`` connects to nothing but gates. The node has no DC path and the operating point is singular.

Fix: the power-down deck gives every node 1 TOhm to ground (``rshunt``), which adds 3.3 pA of supply current for each node at ``vdda``. With the fault the bench then read 4.5 to 4.9 uA over the corners (4.8 uA at typical) in the fault rerun of the first cut's clean-clone CI run (commit a7784ae), on the schematic netlists, because the unit that mirrors the cascode gate branch keeps conducting from the parked ``vp`` node, against 0.0087 uA without it in the same run.

Runs at the crossings of the ranges
-----------------------------------

``make crossings`` runs the shortest bench of every block once at the crossings that the ranges allow, with its own configuration (``crossings/dash_steer.toml``), which CI does not run. The corners are ss at 3.0 V and -40 C with typical passives (``ss_cold``), ff at 3.0 V and 105 C (``ff_hot_low``), ss at 3.0 V and 105 C with ``wcs`` passives, where the unit Vdsat is largest (``ss_hot_low``), ss at 3.0 V and -40 C with ``bcs`` passives (``ss_passives_bcs``), ff at 3.6 V and 105 C with ``wcs`` passives (``ff_passives_wcs``), and ss at 3.6 V and -40 C with ``vddd`` at 1.08 V, the largest level-shift ratio (``ss_cold_high_vdda``). ``vddd`` is 1.08 V at the 3.0 V corners and 1.32 V at ``ff_passives_wcs``. The figures below come from one ``make crossings`` run with the decoupled ``vcas`` and its charge path, the extracted array and the routed front end, made after the commit that added them and before the CI run of commit 03cc5e1, with the benches of that commit. Every row met its limit at every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale (mA)
     - Wake-up (us)
     - Output sum peak at wake-up (%)
     - Lowest output at wake-up (V)
     - Power-down current (uA)
     - Function error (LSB)
     - Lowest common node (V)
   * - ``ss_cold``
     - 2.5518
     - 0.693
     - 1.45
     - 1.967
     - 0.019
     - 0.028
     - 1.61
   * - ``ff_hot_low``
     - 2.5555
     - 0.694
     - 0.84
     - 1.953
     - 0.037
     - 0.066
     - 1.70
   * - ``ss_hot_low``
     - 2.5535
     - 0.695
     - 0.80
     - 1.854
     - 0.031
     - 0.067
     - 1.56
   * - ``ss_passives_bcs``
     - 2.5518
     - 0.693
     - 1.67
     - 2.064
     - 0.019
     - 0.023
     - 1.62
   * - ``ff_passives_wcs``
     - 2.5565
     - 0.693
     - 0.59
     - 2.455
     - 0.039
     - 0.076
     - 2.22
   * - ``ss_cold_high_vdda``
     - 2.5530
     - 0.693
     - 1.34
     - 2.568
     - 0.019
     - 0.030
     - 2.14

The sum of both outputs at the instant the lines move was within 0.023 % of settled at every crossing, and the release from reset on the power-down bench gave the same picture (peak at most 1.65 %, lowest output 1.854 V). The function error is worst at the hot crossings, always at code 254 after 170, where it reaches 0.066 to 0.076 LSB against the goal of 0.05 LSB. The ``iref`` pin sat at 0.83 to 0.99 V at 50 uA.

The ``held_outputs`` bench of the same configuration sweeps all 256 codes with both outputs held at 1.75 V by a bench source, over the 8 fixed-seed mismatch samples, at the slow corner and at ``ss_hot_low``, on the extracted array, in the same ``make crossings`` run. Full scale was 2.5431 to 2.5665 mA, INL at most 0.379 LSB and DNL at most 0.211 LSB, so every linearity row holds at the lowest output that the pins must accept. The nominal sweep at the slow corner gave 0.0035 LSB of INL, since a held output removes the bow that the output conductance gives with the load.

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

The bias overshot at every release
----------------------------------

On every release from power-down or reset, ``vbias`` rose to about 1.11 V against 0.89 V settled, and the dump output sank 5.8 to 6.2 mA, about 2.4 times full scale, for some 80 ns while the count still held the lines. ``ioutn`` fell to 0.5 to 0.8 V. The wake-up row did not see it, since it watches ``ioutp`` only.

Cause: ``vcas`` was parked at 0 V and rebuilt only through a mirror of ``vbias``, so the replica cascode stayed off while the 50 uA reference charged ``vbias`` with nothing to take it.

Fix: ``vcas`` is parked at ``vdda``, so the replica conducts from the first moment and ``vbias`` rises as a diode-connected node without overshoot. The gate stack of the ``vcas`` branch gets a switch at its foot that opens in power-down, since it would otherwise conduct from the parked ``vcas``. The wake-up bench now saves both outputs, and project rows hold the output sum, the lowest output and the sum at the instant the lines move, from the fall of ``pd`` and, on the power-down bench, from the release of ``rst_n``. In ``signoff sim`` runs of the wake-up bench (extracted array, the rest as schematics) the sum peaked 1.10, 1.25 and 0.89 % above settled at typical, slow and fast, the lowest output was 2.264, 1.871 and 2.653 V, and the sum was within 0.0055, 0.0064 and 0.0121 % of settled when the lines moved.

Code steps moved the bias
-------------------------

In the function run at slow, code 254 after 170 read -0.27 LSB and code 85 after 255 +0.12 LSB, while other codes were within 0.03 LSB.

Cause: each code change kicks the switch common nodes by about 0.1 V, which reaches ``vcas`` through the cascodes (6 to 11 mV on a 10 kOhm source with about 1.3 pF) and ``vbias`` through the unit drains. Neither node was decoupled, and the tail lasted about one sample.

Fix: the ``vcas`` branch runs at 20 uA and ``vcas`` carries 10 pF of ``cap_cmim``. ``vbias`` keeps only its gates and wiring, because a capacitor there divides the kick but lengthens the recovery by the same factor. In a core-only transient with the lines driven by sources, run while designing and not kept, the worst step error fell to 0.17 LSB with the 20 uA branch alone and to 0.02 to 0.03 LSB with 10 pF (0.04 LSB with 5 pF at slow). In ``signoff sim`` runs of the function bench with the logic acting the figure is 0.041, 0.037 and 0.046 LSB at typical, slow and fast, held by the project row ``function_settled``.

The decoupling needed its own charge path
-----------------------------------------

A 20 uA branch takes about 1.5 us to charge 10 pF from its parked level, longer than the 1 us wake-up.

Cause: the branch current that sets the source impedance after release also sets the charge rate.

Fix: four more copies of the branch, with the same finger widths, join ``vcas`` while the front end's ``hold`` output is high. ``hold`` is set with the asleep flag and clears on the 16th edge of the count, 320 ns before the lines move, so ``vcas`` and ``vbias`` settle from its release while the lines are still held. The copies draw nothing in power-down, since ``vbias`` and ``vp`` are parked.

The first charge path kicked vbias at its release
-------------------------------------------------

In the core-only transient the first charge path released 20 ns before the lines, and the output sum stood 2.4 % above settled when the lines moved.

Cause: that path mirrored ``vbias`` through its own sink device and was switched in the sink's source. At the release the source rose by 0.67 V and coupled through the sink's gate capacitance into ``vbias``, about 5 mV.

Fix: the copies take their gates from the branch's own mirror nodes through transmission gates, and the gates are pulled off when ``hold`` clears, so no switch sits in a current path that ``vbias`` sees. ``hold`` clears 16 edges before the lines move.

The charge path held vcas 40 mV low
-----------------------------------

With the copies on, ``vcas`` settled 40 to 47 mV below its level after release over the corners, so it had to move again after ``hold`` cleared, with the 200 ns time constant of the 20 uA branch.

Cause: the copies had fingers of another width than the branch and a switch in series with their current source.

Fix: every device of a copy has the finger width of its counterpart in the branch, and the foot switch of the copies is four times that of the branch. In operating points the two levels then agree within 1 uV at typical, slow and fast.

The operating point failed at the slow corner
---------------------------------------------

With the triode device of the gate stack switched at its gate rather than at its foot, the core's operating point at code 0 failed at the slow corner after gmin and source stepping.

Cause: not traced further. The transmission gate closes a loop from ``vcas`` through its own gate stack that Newton did not resolve from the initial guess.

Fix: the triode device keeps its gate on ``vcas`` and a switch at its foot opens the stack in power-down. Only the copies, which are off in every awake operating point, are switched at their gates.

The park-switch fault stopped being a fault
-------------------------------------------

With ``vcas`` parked at ``vdda``, the replica cascode conducts in power-down and joins ``vbias`` to ``nrep``, which its own park switch holds at ``vssa``. A ``vbias`` park switch left open therefore no longer changes the power-down current.

Fix: the planted circuit fault is now a ``vcas`` stack switch whose gate sits on ``vdda``, so the stack conducts from the parked ``vcas`` in power-down. The ``powerdown_current`` row must catch it.

The vssa return was solved from the whole guard ring
----------------------------------------------------

The source-rise solve held the whole guard ring at 0 V, while the array's only ``vssa`` pin was a 1 um Metal2 box at the top. Fed from that box alone the mean rise was 0.868 mV at 27 C (1.13 mV at 105 C), over the 0.75 mV budget.

Cause: the ring was treated as ideal ground although the macro reaches it only through the pin.

Fix: the array has two 3 um Metal2 pins along its top and bottom, each rated for twice the array current at the kit's Metal2 limit, and the solve holds only those pins at 0 V. The mean rise is 0.127 mV at 27 C in the solve of ``layout/unit_array.py``, and the gradient bench gives 0.127, 0.094 and 0.166 mV at typical, slow and fast. In solves of the same script with other pin sets, run while the pins were chosen and not kept, one pin gave a mean of 0.41 mV, and a single 1 um tap 0.68 mV (0.89 mV at 105 C).

The release measures of the power-down bench found nothing
----------------------------------------------------------

The first runs of the power-down bench with the release-from-reset rows printed no figure at any corner, since every measure after the line instant failed.

Cause: the line threshold was written as ``{vddd / 2}`` inside the ``.control`` block, where deck parameters are not known, so the ``when`` measure of the line instant failed and every window built on it.

Fix: the bench measures the line's own high level in the awake window and takes half of it as the threshold. The wake-up post script does the same from its record.

make crossings stopped after its first sweep
--------------------------------------------

The crossings run ended after the shortest benches, and the held-output sweep never started.

Cause: ``signoff sim`` exits non-zero while any row of the configuration goes unmeasured, and the 10-bit rows are unmeasured until the 10-bit mode is built. The Makefile ran the two sweeps as separate recipe lines, so make stopped at the first failure.

Fix: both sweeps run in one recipe that remembers a failure and exits with it at the end, so a failing row still fails ``make crossings``.

The sign-off run outgrew its machine
------------------------------------

The clean-clone CI run of the 8-bit macro took 156 core-minutes of ``signoff run`` on one machine and 197 on another, against room for about 220 on a 2-core machine under the CI limit, and the 10-bit mode grows the core by 450 to 650 MOS devices.

Cause: every transient bench carried the routed front end at transistor level (1,616 lv devices, against 622 in the core) and a second core as its settled reference, and every code staircase carried the 21 level-shifting drivers, whose latches flip at code steps and cost most of the Newton iterations there.

Fix: four levers, each run both ways at one corner with ``signoff sim`` outside CI before it was taken, on the extracted unit array with the other analog blocks as schematics. The times below are user time of runs that shared the 8 cores with other runs, so they show ratios rather than CI figures.

- The settled reference of the wake-up and function benches is an operating point of the core at code 255 (``benches/reference.sp``), run by the command bench ``benches/transient.py`` on the same netlist before the transient. At typical the wake-up bench gave 0.693 us, 1.1035 %, 2.2637 V and 0.00553 % both ways, with the reference 2.553245 mA from the operating point against 2.553244 mA as the mean of the second core, and ran 245 s against 310 s. The function bench gave 0.0405 LSB both ways, worst at code 254 after 170, and ran 349 s against 485 s. The wake-up post script's check that the second core's full scale stayed within 0.05 LSB through the run went with that core, since an operating point gives one value. Both post scripts now refuse a reference file that holds other than one operating point or a full scale that is not positive.
- The function bench at slow and fast, the power bench and the power-down bench run the routed front end in Icarus through ``d_cosim`` (``analog/dash_steer_cosim.spice``), with a kit ``sg13g2_buf_1`` at transistor level on each of the 21 lines. At slow the function error was 0.0366 LSB against 0.0371 LSB with the front end at transistor level, every code within 0.0005 LSB, in 63 s against 380 s. At typical the power was 0.73140 mW against 0.73145 mW (55 s against 343 s). In the power-down bench at typical and fast, with both supply settings, the power-down current agreed within 0.1 %, the output sum after reset within 0.034 %, the lowest output within 0.3 mV and the release error within 0.0004 %, and the four runs took 139 s against 746 s.
- The staircases of the linearity, gradient and model benches run on ``dash_steer_gate_core`` (``benches/gate_core.inc``), the core without its drivers, with each switch gate driven to ``vdda`` or ``vssa`` through 1 kOhm and the bias controls tied to their awake levels. In operating points of the whole core every driver output sits within 1 uV of its rail at every corner. On seeds 1 and 2 at typical the per-code INL and DNL of the linearity bench agreed with the whole core within 1.1e-5 LSB (worst DNL 0.1899 and INL 0.2028 LSB both ways), and two runs took 62 s against 157 s. The gradient staircases agreed within 1.1e-5 LSB and every gradient figure was equal (168 s against 89 s for the bench), and so did the model bench's staircases and every model figure on seeds 1 and 2 (172 s against 85 s).
- Lines that do not move in a bench would be held by sources at the logic levels rather than by buffers. The 8-bit benches have no such line, so this lever waits for the trim and calibration lines.

The mismatch draw moved when the drivers were left out
------------------------------------------------------

The first staircase on the driverless core drew another array than the whole core on the same seed, so the two could not be compared.

Cause: the kit draws mismatch in the order in which the netlist expands, and the sleep, hold and line drivers stood between the bias and the switch pairs.

Fix: the drivers come last in ``dash_steer_core``, so a core without them draws the same numbers for every other device. The threshold, mobility, width and length of all 412 array, cascode, switch and bias devices were read back equal in operating points of both cores. The change gave every seeded sample of the linearity and model benches a new draw against the runs before it.

The front end through d_cosim did not load in a command bench
-------------------------------------------------------------

The first function run at slow through ``d_cosim`` ran to the end with every line at 0, and only its park check stopped it (``vbias`` at 0.96 V at the release of ``rst_n``).

Cause: signoff expands ``$ROOT`` in the decks that it runs, but a command bench writes its own decks, so ``d_cosim`` was given the literal path ``$root/build/front_end_cosim.vvp``. ``d_cosim`` only warns when it cannot open its simulation.

Fix: the command bench copies every included file that names ``$ROOT`` into its run folder, with a link to the project file in its place, and fails a run whose log holds either of the ``d_cosim`` load warnings.

The release error followed the time step
----------------------------------------

With the front end through ``d_cosim``, the power-down bench read the output sum at the release 0.0015 % lower than with the front end at transistor level at typical, and 0.0046 % lower at fast, more than a tenth of the row's margin there.

Cause: the sum was read at the instant ``seg0`` crossed half its swing, where the first lines to move have already kicked the outputs, so the reading followed where the time steps fell. ngspice also lowers ``trtol`` to 1 in any circuit with XSPICE devices, which moved the steps of the new decks again. With ``trtol=1`` in both, the two agreed within 0.0011 %.

Fix: the sum is read 1 ns before the lines cross half their swing, where no switch has moved, in the power-down deck and in the wake-up post script alike, and the ``d_cosim`` decks restore their own ``trtol`` with ``set xtrtol``. Both views of the front end then agree within 0.0004 % at typical and fast with both supply settings. In the CI run of commit 1bc53ff the wake-up bench, whose front end stays at transistor level, read 0.0229, 0.0123 and 0.0337 % at typical, slow and fast against 0.0055, 0.0064 and 0.0121 % at the crossing in the CI run of commit 03cc5e1, because at fast the sum stood 0.86 uA above its settled value just before the lines moved and the kick of the first lines had pulled it back at the crossing. The row of 0.05 % still holds, with 0.016 % to spare at fast.

A bleed split at the cascode did not track its trim bit
-------------------------------------------------------

The first trim DAC took its 8 uA bleed off the group net through a narrow device beside the group's cascode, gate on ``vcas`` and drain on ``vdda``, so that code 32 of the trim would give the group's own current back. At 1.6 um the bleed took 10.5 uA at typical against 7.97 uA from bit 5, and at 1.2 um it took 9.2, 11.7 and 7.9 uA at typical, slow and fast (operating points of the core at code 255 with ``signoff sim``, extracted array). With a device on top of the bleed, gate on ``vdda``, which holds its drain at the level of the common node, it still took 9.8, 11.1 and 9.0 uA.

Cause: the cascodes run in moderate inversion with little overdrive, so the split between the 8 um fingers of a segment's cascode and the narrow bleed follows their threshold difference, which changes with the corner. With the drain on ``vdda`` the bleed also sees about 1.3 V more drain voltage than the cascode beside it.

Fix: the bleed is an hv PMOS in each trim DAC that sources 8 uA into the group net from ``vdda``, mirrored from ``bleed_bias``, whose branch is a copy of bit 5 with its own source-leg switch held on and a cascode at the unit density. The bleed then follows the bit that restores it: 7.99, 8.00 and 8.02 uA against bit 5 at 7.97, 7.97 and 7.98 uA, and full scale at code 255 came back to 2.5527, 2.5512 and 2.5565 mA against 2.5532, 2.5518 and 2.5566 mA before the 10-bit cells (same runs). The bleed still returns its current to ``vdda`` and never to an output, so its output conductance stays out of the transfer curve.

The core's logic supply floated
-------------------------------

The first operating point of the 10-bit core (``signoff sim`` of the fullscale bench at typical, extracted array) gave 7e-9 mA of full scale with ``iref`` at 20 V: every lv inverter of the drivers sat with its output near 0 V whatever its input.

Cause: ngspice reads a node name past about the 99th place of a subcircuit instance line as a parameter when a ``.param`` of that name exists. The core has about 170 ports, ``vddd`` is both a node and a parameter in every deck, and the expanded netlist showed the lv devices on a node named ``{vddd}`` that nothing drove. A test deck with a 200-port subcircuit connected a node named like a parameter at place 90 and lost it at place 99.

Fix: the supplies are the first ports of ``dash_steer_core``, and the trim lines that rest high are tied to a net of their own (``trim_high``): a kit ``sg13g2_tiehi`` cell in the macro, and a source at ``vddd`` in the benches.

Narrow trim bits broke the trim's monotonicity
----------------------------------------------

The first trim DAC scaled its lower bits by width at the unit's 2 um length down to 0.5 um, and the search's operating points read bit 2 at 1.30 uA where 1.0 uA was meant, bit 3 at 2.1 uA and bit 1 at 0.53 uA (``signoff sim`` of the linearity bench at typical, sample 2, extracted array). Code 15 then gave 4.2 uA and code 16 4.0 uA, a step back in the middle of the range.

Cause: the narrow devices carry more than their W/L at the same gate voltage.

Fix: the lower bits keep their widths and are lengthened to the currents that a typical operating point gives (bit 3 2.1 um, bit 2 2.45 um, bit 1 4.2 um, bit 0 7.5 um). The search uses each group's measured bit currents, so the small spread left over the corners does not enter the trims.

The transient benches lost their operating point
------------------------------------------------

With the 10-bit cells in the core, the wake-up and function decks stopped in the operating point with "Transient op failed, timestep too small", after "singular matrix" at a calibration switch.

Cause: while every calibration switch is off, the calibration buses connect to nothing but off devices and the comparator's inputs, so the operating point has no DC path to them. The full-scale deck, which does not use KLU, converged.

Fix: every deck of the core gives each node 1 TOhm to ground (``rshunt=1e12``), as the power-down deck already did. The staircase and operating-point decks of the linearity, gradient, model and loop benches needed it as well: in a ``signoff run`` without it, 12 of the 24 linearity runs stopped in an operating point on "Dynamic gmin stepping failed". Two decks still failed:

- The switching deck at typical failed its gmin stepping with KLU, and converged without it, so it keeps the default solver.
- The function deck with the front end through ``d_cosim`` failed at the slow corner. Its 38 level shifters of the calibration lines, whose inputs stand still, now start from the state of their lines (``.nodeset``, ``benches/rest_nodeset.inc``), and it converged at all three corners. The same nodesets in the wake-up and power-down decks made their operating points fail at the fast corner in a clean-clone CI run (the wake-up deck, and the power-down deck under the planted ``vcas`` stack fault), where both had converged without them, so only the function deck with ``d_cosim`` carries them.

Line edges kicked the logic inputs past vddd
--------------------------------------------

The first lv stress figure (``signoff sim`` of the stress bench at the fast corner, extracted array, front end through ``d_cosim``) was 1.3411 V, with ``vddd`` at 1.32 V, on the lv inverter of a line driver 1.71 us into the run, where the count releases the lines.

Cause: the gate of each level shifter's hv pull-down couples the falling latch node into the line, about 20 mV past ``vddd`` for well under a nanosecond.

Fix: none in the circuit. The stress figure counts a level once it has held for 1 ns, and the bench records the kick here. Every lv device then sat within 1.32 V, the highest being the gates held at ``vddd`` itself.

A trim search could not run between analyses of one deck
--------------------------------------------------------

The static search must run on the mismatch draw of the linearity staircase, so the trims it finds have to be applied inside the same ngspice run. In batch mode, a control block that wrote the trims from a ``shell`` command and read them back with ``source`` or as a script had no effect on the circuit.

Fix: the linearity bench drives ngspice in pipe mode (``dash_steer.decks.Session``), sending each analysis, reading the printed operating points, running the search in Python and sending the trims back as ``alter`` lines. A command that reports an error, an unknown command or a fallback in an operating point fails the run.

The glitch impulse rose with the 10-bit cells
---------------------------------------------

In the first ``signoff run`` with the 10-bit cells, the major-carry glitch impulse read 5.26, 5.97 and 5.38 pV s at typical, slow and fast, against 3.88, 4.41 and 3.90 pV s in the CI run of commit 1bc53ff. The glitch row is a stretch goal of the specification and gates nothing.

Cause, in part: the park input put a head device of 6 um in series with each 2 um pull-up of the driver's output inverters, which slows the rising gate. With one head device of 12 um shared by both pull-ups, since only one of them rises at a time, the impulse at slow fell to 5.75 pV s (``signoff sim`` of the glitch bench outside CI). The rest was not traced. The trim DACs and the bleed put the drains of seven more devices on every calibrated group net, and the park devices load both gates.

Fix: the shared head device is kept. The clean-clone CI run of commit ff74c95 read 5.05, 5.75 and 4.89 pV s, so the stretch row is missed at typical and slow. The next step is to trace the impulse to its groups with the common nodes and group nets saved, once the drivers and switches are drawn.

The 10-bit core came close to the run-time budget
-------------------------------------------------

The first clean-clone CI run with the 10-bit cells (commit 3b8e96a) summed to 151.8 core-minutes with two runs that stopped early, against a budget of 150, and the wake-up run at fast would have added about 5 more.

Cause: the core grew from 622 to 1,244 MOS devices and the core without its drivers from 412 to 673, and a bench's time grows with the devices it carries. The linearity bench alone took 50.6 core-minutes, 24 runs of an 8-bit staircase of about 74 s, five operating points, and the two 10-bit staircases of about 300 s each.

Fix: the comparator leaves the staircase core, since it hangs on the buses behind open calibration switches and carries none of the output current (the linearity figures on samples 1 and 2 at typical were the same to the last printed digit both ways); the linearity bench takes the untrimmed record with the trimmed conductances and saves an operating point; the comparator's mismatch samples run only the trip sweep that their row needs; the wake-up record ends at 1.1 us instead of 1.3 us, 0.3 us after the output settles; and the operating points with the groups on the buses left the fullscale deck for a bench of their own, so the planted trim fault reruns only the short deck. The next clean-clone CI run (commit ff74c95) summed to 132.9 core-minutes. Neither a 1 ns code edge nor a larger print step made the staircase faster: the edge took 792 time points for 32 codes against 670.

The model lost its agreement with the staircase
-----------------------------------------------

With the 10-bit cells in the core, ``model_agreement`` read 0.050 to 0.061 LSB on the three samples at typical (``signoff sim`` of the model bench, extracted array), against 0.0022 LSB before.

Cause: the model summed each group from its unit currents alone, and a calibrated group now also carries its trim at code 32 less its bleed. Their difference is small on average, but the bleed mirror and the 8 uA bit each have their own mismatch, about 0.15 uA a group, which the staircase sees and the model did not.

Fix: the model bench reads every trim bit's current and every bleed's current in its operating points, and adds each group's net trim current to its units. The agreement came back to 0.0019 to 0.0021 LSB on the same samples, and the CI run of commit ff74c95 read 0.0021 LSB.

Wide d_cosim ports left every output at 0
-----------------------------------------

In the first runs with the calibration engine through ``d_cosim``, every output of the logic stayed at 0 through the whole transient, with the engine's 150 outputs on one port and with the 173 outputs of both blocks on one port. A port of 33 bits hung the run.

Cause: ivlng, the Icarus shim that ``d_cosim`` loads, passes at most 32 bits a port.

Fix: ``benches/cal_engine_cosim.sv`` and ``benches/logic_cosim.sv`` send the outputs through ports of at most 32 bits in turn, and ``analog/netlists.py`` connects the bridges in the order of those ports, so connection 32 j + k is element k of port j.

Two Icarus instances could not share a run
------------------------------------------

The first decks with the front end and the engine in two ``d_cosim`` instances failed. The second instance reported "This VVP simulation has already run and can not be reused", and ngspice then crashed.

Cause: ivlng cannot run two Icarus instances in one ngspice run.

Fix: both blocks sit in one wrapper, ``benches/logic_cosim.sv``, compiled to ``build/logic_cosim.vvp``, and act through one ``d_cosim`` instance in the ``dash_steer_cosim`` view wherever both act through ``d_cosim``. The decks with the front end at transistor level carry the engine alone through ``d_cosim``.

The static search and the calibration transient could not share a run
---------------------------------------------------------------------

In a calibration-bench run at typical, samples 1 and 2, the static search's operating points ran in the same ngspice run as the transient, and the search saw a dead engine.

Cause: ``d_cosim`` cannot start a second analysis in one ngspice run. Icarus reports "This VVP simulation has already run and can not be reused".

Fix: the bench makes two runs of one deck and seed, which draw the same mismatch. The first takes the static search's operating points, with every trim forced to 32 and then 31 through the sources in series with the inputs of the trim lines' output cells. The second writes ``b2`` and ``b3`` through the trim port with the codes found and runs the transient. It fails unless the currents of the groups without a trim (``b1``, ``b0``, ``s1``, ``s0``, ``scal``) in the transient's operating point match the first run's within 0.1 %, since another draw moves each by about 1 %. A first version repeated the operating points after the transient, which cost about 45 s a run.

The decks with the engine lost their operating points
-----------------------------------------------------

A power-down run at typical stopped in its operating point after gmin and source stepping failed, once the engine's 142 lines came from ``d_cosim``. Each fix that followed moved the failure to another deck or corner: nodesets of the lines alone brought the power-down run through, and the function run at fast stopped instead, then the power run at typical, and the function run at slow.

Cause: not traced in full. ``d_cosim`` holds every output at 0 in the operating point, so every trim stood at code 0 there, where the ties had held code 32, and the 165 output cells added two stages each for the solver to find.

Fix: in the ``d_cosim`` views a source in series with the output cell of each trim line that reset sets high (bit 5) gives the operating point code 32, the reset state, and drops to 0 V 1 ps into the run, long before ``rst_n`` ends. Nodesets (``benches/logic_nodeset.inc``, and ``benches/engine_nodeset.inc`` where the front end is at transistor level) start every line of the logic, the input of its output cell and the cell's inner node where the operating point puts them. With both, the power-down runs at every corner with both supplies, the power run and the function runs at slow and fast came through. The calibration bench's operating points failed at the slow corner with these nodesets, and on one draw at typical without them and with them, where the nodesets of the level shifters' latches (``benches/rest_nodeset.inc``) brought it through. The bench therefore tries its deck without nodesets first and, where an operating point fails, a copy with the level shifters' nodesets and then one with those and the lines'. Nodesets draw no mismatch, and the bench checks that both of its runs share the draw.

In the clean-clone CI run of commit 79b9755 every row passed, but the glitch run at fast and the power-down run of the ``vcas`` fault at typical still fell back to a transient operating point, so the glitch figure at fast was not given and the fault, caught at slow and fast, did not count. The glitch and power-down decks now also start the level shifters' latches at rest (``benches/rest_nodeset.inc``). Separate runs of both decks at every corner, and of the faulted power-down deck at every corner, then reached their operating points directly, with the figures of the CI run where both gave one. The clean-clone CI run of commit 683aecb then measured the glitch at every corner and caught every fault.

Trim bit 5 drove the calibration switches
-----------------------------------------

A power-down run at typical printed 307 uA through the calibration switches, which must all be off outside a calibration.

Cause: ``analog/netlists.py`` joined the engine's outputs to the core's nets in the core's port order (parks, calibration switches, trims), while the engine's ports run trims, parks, calibration switches, ``chop`` and ``cmp_en``. Trim bit 5, high at code 32 after reset, then drove calibration switches.

Fix: one list, ``ENGINE_LINES`` in ``analog/netlists.py``, holds the engine's lines in its own port order and names the nets of its instance, its bridges, its output cells and its nodesets. The trim checks of the wake-up and power-down benches now compare every trim line with the codes written through the trim port.

The calibration run lost its time step
--------------------------------------

With ngspice's ``trtol`` held at 1, as it is in any circuit with XSPICE devices, a calibration-bench run at typical, samples 1 and 2, stopped with "timestep too small" at the sleep driver when the front end woke. With ``xtrtol=50``, and again with 7, the runs printed "time reversal in Icarus Shim VPI" once the calibration switches closed, which the bench then took for an ngspice error.

Cause: ngspice rejected a time step after ``d_cosim`` had already run Icarus to its end. Icarus cannot go back, so the shim prints the reversal and keeps its later time, and the logic takes an input that changed within that step up to a step late.

Fix: the calibration bench accepts the reversals that the shim prints, each up to half a clock period (10 ns) with a largest time step of 10 ns, and fails on a larger one. A decision reads ``cmp_out`` 280 ns after the last trial code, so a few nanoseconds change nothing. The runs at typical printed 2 and 5 reversals of at most 4.4 ns. With a largest step of 40 ns the reversals reached 29 ns, so the step stays at 10 ns. At ``xtrtol=50`` a run at the slow corner stopped with a time step too small in the first search, so the bench runs at ``xtrtol=7``, the default.

A cal edge in power-down cleared cal_valid
------------------------------------------

In the engine's first RTL, a rising edge of ``cal`` with ``pd`` high and ``ready`` high cleared ``cal_valid``. The engine's logic bench caught it in its case 4, which raises ``cal`` in power-down after a completed calibration.

Cause: the start fed the ``cal_valid`` flip-flop, which only ``rst_n`` clears, and ``pd`` held only the sequencer in reset.

Fix: a flip-flop that ``pd`` and ``rst_n`` clear, and that the first clock edge after their release sets, gates the start. In the macro the front end's ``ready`` falls with ``pd`` as well, but the engine holds its flags without it.

The front-end benches slowed down with the engine
-------------------------------------------------

The benches with the front end at transistor level (wake-up, function at typical and glitch) ran slower once the engine joined them through ``d_cosim``.

Cause: the engine's 142 lines reach the core through kit buffers at transistor level, and ngspice holds ``trtol`` at 1 once a circuit holds XSPICE devices, so these decks lost the truncation tolerance they set for themselves.

Fix: ``set xtrtol`` restores each deck's own truncation tolerance, 50 in the wake-up and function decks and the default 7 in the glitch deck. The buffers stay, so the drivers and level shifters see the edges of an lv cell at the corner's ``vddd``.

The code staircases held each code longer than needed
-----------------------------------------------------

The staircases of the linearity, model and gradient benches held each code for 200 ns.

Cause: the hold had been set for the bias to recover within 0.001 LSB after a code step, about 150 ns, which is more than the figures need, since only the end of each step is read and the bench fails a code still moving there.

Fix: each code is held for 100 ns, with a largest time step of 50 ns. A code then drifts by at most 0.0004 LSB over the last 40 ns of its step, and on two samples at typical the INL and DNL came within 0.0001 LSB of the 200 ns runs, in about four fifths of the run time.

The chopper fault lost its operating points
-------------------------------------------

The chopper fault was first planted in the comparator, with the cross pair of the chopper wired like the straight pair. In the clean-clone CI run of commit 79b9755 four of its six calibration runs ended 15 to 18 steps from the static search, but two stopped in their operating points, and a run without a value does not count as a catch, so the fault was not caught.

Cause: the patched chopper changes the circuit that the operating points start from, and the fallback decks of the calibration bench were found on the unpatched one.

Fix: the fault now leaves ``chop`` low in the engine for the second search of each group, so the comparator's offset enters the trim in full. The analog runs then start from the circuit of the unpatched macro, and the rerun routes the engine again from the patched source.


The function bench wrote trims away from code 32
------------------------------------------------

In the first full run with the engine, the function bench at typical wrote ``t0`` at 45 and ``b2`` at 20 through the trim port, as the wake-up and power-down benches do, and gave 1.31 LSB10 against its 1 LSB10 limit, with the worst error at code 64.

Cause: the function error is taken against the endpoint line of the run, so a segment trimmed 13 steps high is a static error of 1.3 LSB10 at every code that uses it. The trims were a check that the engine holds what it is given, not a calibration.

Fix: the function bench converts with the trims at the code 32 that the engine holds from reset, against a reference at code 32 (``benches/reference.sp``). Only the wake-up bench uses the reference with the written trims (``benches/reference_written.sp``), where its figures are against the same trims.
