Design review
=============

The plan was reviewed before design work by reads that had only the requirements and the plan, each working concrete failing cases by hand from the kit's model cards. A second read of the plan and the specification added cases 12 to 14, a read of the plan for the drawn array added cases 15 to 18, a read of the plan for the model, the logic and the glitch bench added cases 19 to 22, a review of the landed netlists and CI waveforms added cases 23 to 27, a review of the repaired macro's run time and of the plan for the 10-bit mode added cases 28 to 30, and the reads of the plan for the 10-bit mode with its calibration added cases 31 to 37. Cases 38 to 46 are faults met while the calibration engine was built and joined to the macro. Every case below held for the plan as it then stood, and each row names the fix and the test or run that covers it. A row marked *open* is not covered yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The only configuration is of kind models, which runs no DRC, LVS or extraction, so a drawn array with a spacing error or an untied ring would pass.
     - serious
     - The drawn array gets its own configuration of kind analog with one row on the array alone, and the models configuration simulates the extracted array.
     - ``signoff run signoff/unit_array.toml`` (DRC, LVS, extraction and the ``inl`` row of the extracted array alone), and ``unit_array`` extracted with its capacitance in every row of ``signoff/dash_steer.toml``
   * - 2
     - Function and wake-up measured against a fixed 10 uA LSB fail on a 0.5 % replica gain error that full scale accepts.
     - serious
     - Function errors are taken against the endpoint line of the same run, wake-up against the settled full scale of the same corner, and the bias replica sits at the array's drain voltage.
     - ``function`` and ``wakeup`` rows, ``full_scale`` row, ``tests/test_function.py`` and ``tests/test_settling.py``
   * - 3
     - A gate crossing at 0.6 vdda leaves the common node at 0.63 to 0.93 V at the slow corner, so the cascode drops out on every code change.
     - serious
     - The level shifter pulls down fast and up slowly and the output inverters pull up hard, so the gates cross near 0.95 vdda and the common node stays far above 0.95 V.
     - project row ``common_node`` (bench ``switching``) at every corner
   * - 4
     - The unit Vdsat limit was set at the cold corner, and mobility loss at 105 C brings Vdsat up to the 0.5 V drain.
     - serious
     - Units are 5 um by 2 um (Vdsat 0.35 V at ff and 105 C) and the cascode gate stack puts the unit drains 0.45 to 0.61 V over the corners, rising with temperature.
     - ``fullscale`` and ``linearity`` at every corner; crossings run (see the design notes)
   * - 5
     - ``pd`` reached the park switches only through a clocked synchroniser, so a stopped clock, a short pulse or a reset during power-down left the bias running.
     - serious
     - An asleep flag in flip-flops that clear asynchronously on ``pd`` or reset drives the park switches and forces every line to the dump side. Release clocks a one through two stages, then the 32-cycle count.
     - ``logic_bench`` and ``logic_reset`` rows, whose Icarus benches on the RTL and the routed netlist stop the clock at the ``pd`` rise, send 10 ns pulses and pulse ``rst_n`` during ``pd``; ``powerdown`` and ``wakeup`` rows
   * - 6
     - With the reference off from time zero the power-down bench reads the same leakage whether the bias parks or not.
     - serious
     - The bench starts awake with the reference on (it prints the awake current), asserts ``pd``, removes the reference and stops the clock at once, and averages from 2 us after entry.
     - ``powerdown_current`` row and the planted fault that leaves the switch under the ``vcas`` gate stack closed (the ``vbias`` park fault of the first cut stopped being one once ``vcas`` was parked at ``vdda``; see the design notes)
   * - 7
     - A 6 um2 unit gives 1.7 to 1.9 % current sigma, not 1.5 %.
     - minor
     - Units of 10 um2. The added gate load on ``vbias`` is in the wake-up run.
     - ``linearity`` samples, ``wakeup`` row
   * - 8
     - In power-down the inner nodes of the reference branch floated, and with the reference on 50 uA ran into a park switch.
     - minor
     - A series switch opens the ``iref`` path and every bias node is parked (``vp`` to ``vdda``, the rest to ``vssa``).
     - ``powerdown`` bench, with the reference on until entry
   * - 9
     - 4 MOhm per segment exceeds the 0.1 LSB output-resistance budget at the corner loads.
     - minor
     - Cascodes of 1 um length at unit density, at least 4.6 MOhm per segment.
     - ``linearity`` at every corner, and the ``model`` bench, which steps the load supply by 0.1 V and prints each group's output conductance (about 10 nS a segment, 100 MOhm, at typical)
   * - 10
     - Run time of the longest benches and of fault reruns was not counted.
     - minor
     - The slow-corner run times of the function and power-down benches and of the whole CI run are recorded in the README.
     - CI wall time in the README
   * - 11
     - The lowest output is 1.82 V, 20 mV above the stated compliance.
     - minor
     - Headroom is budgeted at that point, and every row holds with the output down to 1.75 V.
     - ``linearity`` at the slow corner, ``common_node`` row, and the ``held_outputs`` bench of ``make crossings`` (both outputs held at 1.75 V at the slow corner and at ss, 3.0 V, 105 C, see the design notes)
   * - 12
     - The gradient bench groups units by drain net and trusts the table, so a drawn array wired in row order passes LVS and shows below 0.01 LSB while the real figure is about 0.44 LSB.
     - serious
     - Once the array is drawn, the unit coordinates and drain nets taken from the layout are compared with the placement table, and any difference fails the gradient bench.
     - project row ``layout_table_differences`` (bench ``readback`` in ``signoff/unit_array.toml``) and its planted fault ``exchanged_drain_lines``
   * - 13
     - A bias with a 10 us tail passes wake-up and function when each is judged against its own end value, and so does inverted steering.
     - serious
     - Wake-up is judged against the settled full scale of the same netlist, an operating point of the core awake at code 255 in the same command run (first a second core carried through the transient). The function run also holds settled code 255 to that reference and code 0 to zero within 1 LSB.
     - ``wakeup`` and ``function`` rows, ``tests/test_function.py`` (scaled record, inverted polarity)
   * - 14
     - Extraction with capacitance only hides the ``vssa`` return resistance, whose drop can take full scale 2.9 % low and add INL that mirrored placement does not cancel.
     - serious
     - Budget: the mean source rise of the array at most 0.75 mV (0.5 % of full scale), that is at most 0.9 ohm for a trunk fed from one end. The layout script solves the source rise of every unit from the drawn metal, and the gradient bench applies it unit by unit in one operating point.
     - project rows ``source_rise_mean`` and ``inl_source_drop`` (bench ``gradient``) at every corner, from the mesh solve of the drawn ``vssa`` metal in the placement table
   * - 15
     - The code sweeps ran about 270 Newton iterations a code, because the level-shifter latches flip at most code steps and ngspice falls back to gmin stepping, so the runs summed to about 230 core-minutes against a budget of 180 with the benches still to come.
     - serious
     - The linearity and gradient benches step the codes in a transient staircase of 200 ns a code, in which every latch flips through its own dynamics, and agree with the ``.dc`` sweep within 0.0004 LSB on the same seeds. The row-order and source-drop figures come from one operating point each, with the group currents summed code by code. The transient benches take a looser truncation tolerance (``trtol=50``) for static figures, and the function run starts its codes 0.2 us earlier.
     - CI run time and the summed ``signoff run`` time in the README
   * - 16
     - A DC point that ngspice reaches through a transient operating point can leave a latch on the wrong side, and the sweep still prints a figure.
     - serious
     - Every bench that sweeps reads its own log and fails on a transient operating point or a failed gmin or source step.
     - ``linearity`` and ``gradient`` benches, their pytest cases
   * - 17
     - Two units of equal size that exchange drain lines pass LVS and move the gradient figures by about 0.01 LSB. A single exchange breaks the mirror symmetry of the segment metal, which the layout script checks, but an exchange mirrored about both centre lines passes that check too.
     - moderate
     - The ``readback`` bench extracts the built layout with KLayout, compares each unit's gate centre and drain net with the placement table, and prints the number of differences, held at zero.
     - project row ``layout_table_differences`` and the planted fault ``exchanged_drain_lines``, which exchanges the t3 and t5 drain lines of unit rows 0 and 15
   * - 18
     - Metal sheet resistance rises about 30 % from 27 C to 105 C, so a source rise solved at room temperature understates the fast corner.
     - minor
     - The table holds the rise at 27 C and the gradient bench scales it to its corner's temperature with the temperature coefficient of aluminium.
     - project row ``source_rise_mean`` at the fast corner
   * - 19
     - The kit draws mismatch in the order in which the netlist expands, so an operating-point deck of the array alone draws another array than the sweep on the same seed. Two independent arrays differ by a median of 0.29 LSB in per-code INL, so the model would miss its 0.15 LSB agreement in most samples.
     - serious
     - The ``model`` bench takes the unit currents (a 0 V source in every unit's source lead), the output conductances and the code staircase from one ngspice run of the core, and prints the largest difference between the group currents of its operating point and those of the staircase.
     - locked row ``model_agreement`` and the printed ``model.group_difference_lsb``
   * - 20
     - A planted fault in ``analog/unit_array.spice`` moves nothing once the array is simulated from its layout, and a fault on the seeded model runs reruns a code sweep.
     - moderate
     - The model-moving fault narrows one segment's cascode in the schematic cascode row to the ``b0`` width and is caught by the yield row, which the model prints from the unseeded operating points alone.
     - project row ``model_yield`` and the planted fault ``segment_cascode_narrow``
   * - 21
     - An exact 1 MHz record at 50 MS/s repeats 50 codes, so an ideal 8-bit quantiser gives 55 to 60 dBc on it and half of the mismatched arrays fall below 55 dBc.
     - moderate
     - The tone record is 83 cycles in 4,096 samples (1.013 MHz), where the ideal quantiser gives 67.4 dBc, and the reported SFDR is the level that 99 % of the model's population reaches.
     - stretch row ``sfdr`` and the ideal-quantiser case in ``tests/test_model.py``
   * - 22
     - At each full-scale change the outputs kick about 0.1 V above the supply and the differential current dips by 0.25 mA for about half a nanosecond at slow, since both switch gates stay above 1.5 V for 0.9 ns at the raised crossing. A driver-only transient put the entering segment's crossing 33 to 50 ps ahead of the leaving bits, about 5.5 pV s at the major carry from the overlap alone, against the stretch limit of 5 pV s.
     - minor
     - No circuit change. With the logic acting and the array extracted, the segment's gates cross after the bits' (7 to 25 ps at 127 to 128, 31 to 52 ps at 128 to 127, where the segment leaves through the driver's slower falling path), and the impulse is 4.0, 4.6 and 4.0 pV s at typical, slow and fast. The common-mode kick cancels in the differential output. Doubling the segment drivers' output stage made the impulse four times larger, so it was not taken.
     - stretch row ``glitch`` and project row ``common_node``
   * - 23
     - ``vcas`` was parked at 0 V and rebuilt only through a mirror of ``vbias``, so at every release the replica cascode stayed off while 50 uA charged ``vbias``. ``vbias`` reached 1.11 V, the dump output sank about 6 mA for 80 ns and ``ioutn`` fell to 0.5 to 0.8 V while the count held the lines, where the wake-up row did not look.
     - serious
     - ``vcas`` is parked at ``vdda`` with its gate stack opened, so the replica conducts from the start of a release. The wake-up bench saves both outputs, and the power-down bench judges the release from reset the same way.
     - project rows ``wakeup_output_sum``, ``wakeup_output_low``, ``wakeup_release_error``, ``reset_output_sum``, ``reset_output_low`` and ``reset_release_error`` at every corner
   * - 24
     - Each code step kicked ``vcas`` by 6 to 11 mV and ``vbias`` by 0.1 to 0.25 mV with a tail of about one sample, so the settled level depended on the previous code (0.27 LSB at slow). A large capacitor on ``vbias`` would need about 100 pF, which 50 uA cannot charge within the wake-up.
     - serious
     - A 20 uA ``vcas`` branch and 10 pF on ``vcas``, charged by four switched copies of the branch while the front end's ``hold`` output is high, released 16 edges before the lines. ``vbias`` keeps only its gates and wiring. The function sequence holds 255 to 0 to 255 and 170 to 254 to 85.
     - project row ``function_settled`` (0.1 LSB) at every corner and ``wakeup_release_error``
   * - 25
     - The source-rise solve held the whole guard ring at 0 V while the array's only ``vssa`` pin was a 1 um box at the top. From that pin alone the mean rise was 0.87 mV (1.13 mV at 105 C), over the 0.75 mV budget.
     - moderate
     - ``vssa`` pins of 3 um Metal2 along the top and bottom of the array, only the pins held at 0 V in the solve, and the rule that the macro joins its ``vssa`` to both pins and takes the bias replica's source at the same point, in the README and the datasheet. The layout script refuses a drawing without pins on two opposite sides.
     - project rows ``source_rise_mean`` and ``inl_source_drop`` on the new solve
   * - 26
     - The replica stack is a feedback loop that drives the gates of all 256 units, and no bench showed its stability, which the specification asks of every feedback loop.
     - moderate
     - A ``loop`` command bench breaks the loop at the replica gates with 1 GH and 1 F in its own copy of the netlist, with the array extracted, and sweeps from 1 kHz to 1 GHz.
     - locked row ``bias_loop`` (at least 60 degrees) at every corner
   * - 27
     - ``model_agreement`` compares the model with the staircase of its own draw, so it agrees by construction (0.002 LSB), and nothing held the population's sigma(I)/I on which yield and SFDR rest.
     - moderate
     - Seeded model runs at every corner print the measured spread of their 256 unit currents against the population's sigma(I)/I. Runs at slow and fast skip the staircase that only the agreement row needs.
     - project row ``model_spread`` (within 15 %, 3 samples at each corner)
   * - 28
     - The same commit's ``signoff run`` took 156 core-minutes on one machine and 197 on another, where unchanged benches ran 25 to 37 % slower. The 10-bit mode adds about 35 more and grows the core, so on a slower machine with 2 cores the CI would pass its 120 minutes.
     - serious
     - The summed run time is held at 150 core-minutes on the machine of the run, with room for the 10-bit mode. The front end acts through ``d_cosim`` with a kit buffer on every line in the function bench at slow and fast, the power bench and the power-down bench with its fault rerun, and stays at transistor level where its own edges set the figure (wake-up, glitch, function at typical).
     - the run table and the summed run time of the CI run in the README
   * - 29
     - The 10-bit mode grows the core from 622 MOS devices by 450 to 650, and every bench that carries it grows about with the count, the reference cores of the function and wake-up benches included, so the first levers alone leave the summed time at 190 to 215 core-minutes.
     - serious
     - The run table is forecast from device counts. The settled reference of the function and wake-up benches comes from an operating point of the same netlist in the same command run. The staircases of the linearity, gradient and model benches run on the core without its drivers, with every switch gate held at the rail where its driver settles, and the drivers come last in the core so that both draw the same mismatch for every other device. Each lever was run both ways at one corner first.
     - the forecast in the README, and the comparisons in the design notes
   * - 30
     - ``d_cosim`` holds its outputs at 0 in the operating point, so a deck whose front end acts through it starts awake with ``hold`` low, and the reset state appears only a bridge delay into the transient. A release from reset then starts from a bias parked for a few tens of nanoseconds.
     - moderate
     - Every deck with the front end through ``d_cosim`` holds ``rst_n`` low for 1 us, measures ``vcas`` and ``vbias`` at the release and gives its release figures only when both are within 1 mV of their parked levels. In a command bench, a ``d_cosim`` simulation that does not load fails the run.
     - the ``power`` row, the project rows ``reset_output_sum``, ``reset_output_low`` and ``reset_release_error`` on the power-down bench, and the ``function`` rows at slow and fast
   * - 31
     - Decoupling ``vbias`` enough to bring a code step's error to 0.05 LSB one sample later takes about 100 pF, which 50 uA cannot charge within the 1 us wake-up, and a ``vcas`` capacitor on the 10 uA branch takes 1.6 us.
     - serious
     - The kick is cut at ``vcas`` with 10 pF and a charge path that acts only while ``hold`` is high, and ``vbias`` carries no added capacitor.
     - the wake-up bench at slow with the capacitors fitted (``wakeup``, ``wakeup_release_error``) and the project row ``function_settled`` at every corner
   * - 32
     - A 1,024-code staircase in each of the 24 linearity runs and a calibration bench with the front end at transistor level came to 340 to 440 core-minutes.
     - serious
     - The 10-bit figures are the group currents of transistor operating points of the same draw, summed code by code with the load closed. One 10-bit staircase with the trims applied runs at typical on each of two samples and holds the summed figures. The calibration bench (with the calibration logic) runs both logic blocks through ``d_cosim``.
     - project row ``agreement10`` (at most 0.05 LSB10 on 2 samples at typical), and the summed run time in the README
   * - 33
     - Once ``b2`` and ``b3`` are trimmed, every segment's reference carries four times the error of the uncalibrated sum below it, and a 5-bit trim of 4 uA either way left 6 % of dies out of range, 69 % once a 2 uA comparator offset was added.
     - serious
     - A 6-bit trim of 0.25 uA steps with an 8 uA bleed, so code 32 is nominal and the range runs about 8 uA either way. The static search takes a 2 uA comparator offset in both chopper positions.
     - locked rows ``dnl10`` and ``inl10``, the project row ``trim_range`` (no search at an end of its range, 8 samples at every corner), and ``tests/test_calibration.py`` with searches that saturate at both ends
   * - 34
     - A bleed whose drain sits on ``ioutn`` passes its own output conductance into the transfer curve, a bow of 0.82 LSB10 at slow that calibration cannot remove.
     - serious
     - The bleeds take their current from ``vdda`` and never from an output. The first bleeds, split off at each cascode, did not track their trim bit over the corners, so each bleed is now a PMOS mirror of a copy of bit 5 (design notes).
     - locked row ``inl10`` at slow, and the project row ``trim_nominal`` (code 32 within 0.05 LSB10 of the group's own current at every corner)
   * - 35
     - Unit gm/I falls 24 % from -40 C to 105 C, so a calibration made at one end of the range and used at the other moves a 4-sigma segment by about 0.55 LSB10.
     - moderate
     - Drift runs in both directions, and the datasheet states the temperature window of a calibration.
     - *open*: the drift runs come with the corners work of the 10-bit mode
   * - 36
     - With ``vcas`` parked at ``vdda`` the group nets rise to about 2.6 V in reset and power-down (2.9 V at 3.6 V), so lv trim switches on the group nets would see up to 2.9 V for the whole of every reset and power-down.
     - serious
     - Each trim bit is an hv device on ``vbias`` with its drain on the group net and its lv switch in its source leg.
     - project row ``lv_stress`` (bench ``stress``: every lv device of the core from reset through power-down and wake-up at the fast corner, within 1.32 V) and project row ``calibration_lv_stress`` (the same judge in the calibration bench, from reset through a calibration of ``t0``)
   * - 37
     - The 8-bit driver always turns one side of its pair on, so a group under measurement keeps its dump switch on and its current splits between ``ioutn`` and the bus by the switches' threshold mismatch, 3 to 4 trim steps.
     - serious
     - Every driver but that of the dump unit has a park input that takes both gates low through head and foot devices on a level-shifted park line. The calibration switch turns on before the pair is parked and off after it is released.
     - the project rows ``common_node`` (switching bench) and ``bus_move`` (a group parked onto either bus keeps its current within 0.04 LSB10), the ``glitch`` row on the changed driver, the engine's logic bench, which checks that every pair is parked only while its calibration switch is on and was on one edge before, and the locked row ``calibration`` (the engine's search of ``t0`` on transistors)
   * - 38
     - ivlng, the Icarus shim of ``d_cosim``, passes at most 32 bits a port. With the engine's outputs on one port of 150 bits, or 173 bits with the front end, every output stayed at 0 through the run, and a port of 33 bits hung the run.
     - serious
     - The wrappers ``benches/cal_engine_cosim.sv`` and ``benches/logic_cosim.sv`` send the outputs through ports of at most 32 bits in turn, and ``analog/netlists.py`` connects the bridges in the order of those ports.
     - project rows ``trims_kept_wakeup`` and ``trims_kept_powerdown`` (every trim line against the codes written through the trim port), the parked-start check of every deck with the front end through ``d_cosim``, and the locked row ``calibration``
   * - 39
     - Two Icarus instances of ``d_cosim`` in one ngspice run fail, with "This VVP simulation has already run and can not be reused" and then a crash, so the front end and the engine could not act through ``d_cosim`` in one deck.
     - moderate
     - Both blocks sit in one wrapper, ``benches/logic_cosim.sv``, in one ``d_cosim`` instance (the ``dash_steer_cosim`` view) wherever both act through ``d_cosim``.
     - every run of the function bench at slow and fast and of the power, power-down, stress and calibration benches, which fails on a crash
   * - 40
     - ``d_cosim`` cannot run a second analysis in one ngspice run, so the static search's operating points in the same run as the calibration transient saw a dead engine.
     - serious
     - The calibration bench makes two ngspice runs of one deck and seed, which draw the same mismatch. The first runs the static search's operating points, and the second writes its codes and runs the transient, and fails unless the groups without a trim carry the first run's currents within 0.1 % in its operating point.
     - the calibration bench's comparison of its two runs at every corner and sample, and the locked row ``calibration``
   * - 41
     - With the engine's 142 lines coming from ``d_cosim`` at 0 V, the operating point of the power-down deck at typical failed its gmin and source stepping.
     - moderate
     - In the ``d_cosim`` views a source in series with the output cell of each trim line that reset sets high gives the operating point code 32 and drops to 0 V 1 ps into the run, and the decks with the logic, except the calibration deck, start every line, the input of its output cell and the cell's inner node where the operating point puts them.
     - every row of the power-down bench at every corner, and every other deck with the engine, since a run without an operating point gives no figure
   * - 42
     - The engine's outputs were joined to the core in the core's port order (parks, calibration switches, trims) instead of the engine's (trims, parks, calibration switches), so trim bit 5 drove calibration switches, and the power-down bench saw 307 uA on the calibration buses.
     - serious
     - ``analog/netlists.py`` joins the engine through one list of its lines in its own port order (``ENGINE_LINES``), which names the engine's instance, its bridges, its output cells and its nodesets.
     - project rows ``trims_kept_wakeup`` and ``trims_kept_powerdown``, the locked row ``calibration``, and the calibration-switch current that the wake-up and power-down benches print
   * - 43
     - ngspice holds ``trtol`` at 1 in a circuit with XSPICE devices, and the calibration run then stopped with "timestep too small" at the sleep driver when the front end woke. With ``xtrtol`` at 50 or 7 Icarus printed "time reversal in Icarus Shim VPI" once the calibration switches closed, since a step was rejected after Icarus had moved on, and the bench took the message for an ngspice error.
     - moderate
     - The calibration bench runs at ``xtrtol=7`` with a largest step of 10 ns, accepts each reversal up to half a clock period and fails on a larger one, since a decision reads ``cmp_out`` 280 ns after the last trial code.
     - the calibration bench at every corner and sample, which fails when its transient stops before 7.16 us or a reversal exceeds 10 ns, and ``tests/test_calibration_bench.py``
   * - 44
     - In the engine's first RTL a rising edge of ``cal`` with ``pd`` high and ``ready`` high cleared ``cal_valid``, because the start fed the ``cal_valid`` flip-flop, which only ``rst_n`` clears. In the macro ``ready`` falls with ``pd``, but the engine must hold its flags on its own.
     - minor
     - A start needs an awake flip-flop that ``pd`` and ``rst_n`` clear and the first clock edge after their release sets.
     - ``logic_bench`` row (case 4 of the engine's testbench, on the RTL and the routed netlist), and the case ``pd start`` of ``tests/test_logic.py``, which removes the gate and must fail the bench
   * - 45
     - In the clean-clone CI run of commit 79b9755 the glitch run at fast and the power-down run of the ``vcas`` fault at typical fell back to a transient operating point, so the glitch at fast had no figure and the fault did not count as caught.
     - moderate
     - The glitch and power-down decks also start the level shifters' latches at rest (``benches/rest_nodeset.inc``).
     - separate runs of both decks at every corner and of the faulted power-down deck at every corner, which reached their operating points directly
   * - 46
     - The chopper fault, first planted in the comparator, changed the circuit that the calibration bench's operating points start from, and two of its six runs stopped there, so it did not count as caught.
     - moderate
     - The fault leaves ``chop`` low in the engine for the second search, and the rerun routes the engine again, so the analog runs start from the unpatched circuit.
     - the fault entry of ``tests/faults/chopper_positions_alike.patch`` against the ``calibration`` row
   * - 47
     - The documents called the glitch stretch row met, though a rebuild read 5.3 to 7.6 pV s, and left out that only ``rst_n`` sets the trims.
     - minor
     - Glitch written as missed, ``rst_n`` held low at power-up.
     - README and datasheet
