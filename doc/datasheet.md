# dash-steer datasheet

dash-steer is an 8-bit current-steering DAC hard macro for IHP SG13G2. It sets the modulation current of a VCSEL driver: you give it an 8-bit code on a 50 MHz clock, and it sinks the code times 10 uA from `ioutp` and the rest of a constant 2.57 mA from `ioutn`. In 8-bit use it is untrimmed. The macro also has a 10-bit mode with a foreground current calibration, which it runs when you raise `cal`, described under Calibration and 10-bit mode. Its linearity comes from a 16 x 16 array of sg13_hv unit sinks placed in two-dimensional common-centroid order, and a power-down input parks the bias without a clock. After power-down the output is back within 0.5 LSB in under 1 us.

| Item | Value |
|---|---|
| Resolution | 8 bits, 255 steps of 10 uA |
| 10-bit mode | 1023 steps of 2.5 uA after a foreground calibration of 3942 clock cycles, 78.84 us at 50 MHz |
| Full scale | 2.55 mA into `ioutp` |
| Architecture | 15 thermometer segments of 16 units and a 4-bit binary section, cascoded NMOS sinks, sg13_hv switch pairs with 3.3 V drivers |
| Sample rate | 50 MS/s |
| Analog supply | 3.0 to 3.6 V |
| Logic supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Unit array | 87.3 um by 136.0 um, drawn and extracted |

## Pins

| Pin | Direction | Domain | Range and function |
|---|---|---|---|
| `code[9:0]` | input | `vddd` | sample code, registered on the rising edge of `clk` within the setup and hold times under Input timing; for 8-bit use put the code on `code[9:2]` and hold `code[1:0]` low |
| `clk` | input | `vddd` | 50 MHz sample clock; it must run while the macro wakes, during a calibration and for a trim write |
| `rst_n` | input | `vddd` | asynchronous reset, active low; parks the bias, steers every unit to `ioutn`, stops a calibration and sets every trim to 32; hold low while the supplies rise, since nothing else sets the trims |
| `pd` | input | `vddd` | power-down, active high; acts at once without a clock, and a pulse of 10 ns is enough; stops a calibration and keeps the trims |
| `cal` | input | `vddd` | a rising edge starts a calibration while the macro is awake and idle |
| `trim_sel[4:0]` | input | `vddd` | group of the trim port and first group of a calibration: 0 is `b2`, 1 is `b3`, 2 to 16 are `t0` to `t14` |
| `trim_wdata[5:0]` | input | `vddd` | trim code to write, 0 to 63 |
| `trim_we` | input | `vddd` | writes `trim_wdata` to the selected group on a rising edge of `clk`; refused while `cal_busy` is high |
| `cal_busy` | output | `vddd` | high while a calibration runs; `ioutp` then carries no code |
| `cal_valid` | output | `vddd` | high once a calibration has completed; low after `rst_n` and from the start of a calibration until it completes |
| `trim_rdata[5:0]` | output | `vddd` | stored trim of the selected group, 0 for a selection above 16 |
| `iref` | input | `vdda` | 50 uA reference sunk by the macro, pin at 0.83 to 0.99 V over the corners; no current flows in power-down |
| `ioutp` | output | `vdda` | steered current, 0 to 2.55 mA; pin voltage 1.75 V to `vdda` |
| `ioutn` | output | `vdda` | complementary current, 2.57 mA less the `ioutp` current; pin voltage 1.75 V to `vdda` |
| `vdda`, `vssa` | supply | | analog supply 3.0 to 3.6 V and its ground |
| `vddd`, `vssd` | supply | | logic supply 1.08 to 1.32 V and its ground, joined to `vssa` outside the macro |

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| `vdda` | 3.0 V | 3.3 V | 3.6 V |
| `vddd` | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 27 C | 105 C |
| `iref` | | 50 uA | |
| Load on each output | | 400 ohm to `vdda` with 0.5 pF | |
| Clock | | 50 MHz | |

Every figure below was measured with each output loaded by 400 ohm of `rppd` to the analog supply and 0.5 pF of `cap_cmim`, which stands for the driver stage that follows, and with the logic inputs driven through 1 kOhm.

## Operation

A code sampled on a rising edge of `clk` reaches the steering lines on the next rising edge, since the decoder output is registered as well. The flow holds the lines to within 3 ns of the clock edge at both of its corners, with 2.0 ns to spare, so the output has the rest of the period to settle. Hold `rst_n` low while the supplies rise. The trims have no other reset, so until `rst_n` has been low they, and with them the linearity, are undefined.

When `pd` rises or `rst_n` falls, an asleep flag is set without a clock. It parks the unit gates (`vbias`) and the replica at `vssa` and the cascode gates (`vcas`) at `vdda`, opens the `iref` path and steers every unit to `ioutn`. You may stop the clock and remove the reference at the same instant. When `pd` falls, the flag is cleared through two clocked stages, and a count of 32 clock edges then holds every unit on the dump side while the bias settles. Because `vcas` starts high, the replica conducts from the first moment and `vbias` rises without overshoot, so the two outputs together never carry more than 2.3 % above their settled current at the three corners below. The crossings of the ranges gave at most 1.7 % before the 10-bit cells (`make crossings`, extracted array, listed in the design notes) and were not run again since. For the first 16 edges of the count, four switched copies of the `vcas` branch charge the 10 pF that decouples `vcas` from the code steps, and they are released 320 ns before the lines so that the bias has settled again when the lines carry the code. The output is within 0.5 LSB of its full-scale level 0.69 us after `pd` falls at every corner. This time is set by the count, because the bias settles before the lines are released. The same sequence follows the release of `rst_n`.

### Calibration

In 10-bit mode you calibrate the macro once it is awake. A calibration compares each of the groups `b2`, `b3` and `t0` to `t14` with its reference (10-bit mode, below) and leaves each group's trim at the code that matches them. To calibrate:

1. Release `rst_n` and `pd` with `clk` running, and wait until the wake-up count has released the lines, 34 clock edges after the release.
2. Set `trim_sel` to 0, raise `cal` and hold it high for at least two clock periods. Hold `trim_sel` until `cal_busy` rises.
3. `cal_busy` rises on the third rising edge of `clk` after `cal` rises. While it is high, every unit is on `ioutn` or on a calibration bus and `ioutp` carries no code. Keep `clk` running at 50 MHz, because the comparator's warm-up and decision times are counted in clock cycles.
4. Wait for `cal_busy` to fall, 3942 clock periods after it rose (78.84 us at 50 MHz), and check that `cal_valid` is high. The code on `code[9:0]` reaches the lines again one clock edge after `cal_busy` falls.
5. Read the 17 trims through the trim port and store them. After a reset, which sets every trim to 32, you can write them back once `rst_n` is high again instead of calibrating again.
6. Lower `cal` before the next calibration, since only a rising edge starts one.

A rise of `cal` while `pd` is high, before the wake-up count has ended or while a calibration runs is ignored and is not remembered, so raise `cal` again once the macro is awake and idle. You can also start from a later group by setting `trim_sel` to it (1 for `b3`, 2 to 16 for `t0` to `t14`), and the groups before it keep their trims. Every segment is compared with `b3` and `b2`, so start at a segment only when `b2` and `b3` hold their calibrated trims. A `trim_sel` above 16 runs the whole sequence, as 0 does.

If `pd` rises or `rst_n` falls during a calibration, the calibration stops at once without a clock. `cal_busy` falls, the comparator is disabled, every pair is released and every calibration switch opens, and `cal_valid` stays low. The groups finished before the stop keep their new trims, and the group under search keeps its last trial code, which is not a calibrated value. After an interrupted calibration, write your stored trims back through the trim port or calibrate again. Outside a calibration `pd` keeps every trim and `cal_valid`, so the macro wakes with its calibration in force, and `rst_n` sets every trim to 32 and clears `cal_valid`.

The calibration enables the comparator 32 clock cycles (0.64 us at 50 MHz) before it connects the first group, and then takes 230 cycles for each group. The table and the diagram count the edges of one group from edge 0, the 32nd rising edge after `cal_busy` rises for the first group. Edge 230 of one group is edge 0 of the next.

| Phase | Edges of the group | What happens |
|---|---|---|
| connect | 0 to 2 | calibration switches on at edge 1 |
| settle | 2 to 18 | trim at code 32, the first trial, and `chop` low from edge 2, pairs parked at edge 3 |
| first search | 18 to 114 | six decisions of 16 cycles, MSB first, on edges 34 to 114 |
| settle | 114 to 130 | trim back at code 32 and `chop` high from edge 114 |
| second search | 130 to 226 | six decisions on edges 146 to 226 |
| release | 226 to 228 | final trim and `chop` low at edge 226, pairs released at edge 227 |
| next | 228 to 230 | calibration switches off at edge 229 |

The diagram is not to scale. The decision row gives the trial bit settled on each edge, and edges 162 to 210 of the second search are left out. `cal lines` are the calibration switches of the group and its references, and `park lines` the parks of their switch pairs.

```
clk edge    0   1   2   3   18  34  50  66  82  98  114 130 146 ... 226 227 228 229 230
            |   |   |   |   |   |   |   |   |   |   |   |   |       |   |   |   |   |
            ____________________________________________________________________________
cal_busy
            ____________________________________________________________________________
cmp_en
                 _______________________________________________________________
cal lines   ____|                                                               |_______
                         _______________________________________________
park lines  ____________|                                               |_______________
                                                     _______________
chop        ________________________________________|               |___________________
trim lines  old ====X= 32 ======X===X===X===X===X===X= 32 ==X=======X= final =========
decision                        5   4   3   2   1   0       5       0
```

The group under search carries each trial code on its own trim lines. The comparator's output passes two flip-flops and each decision is taken on the last edge of its 16 cycles, so the comparator has 14 cycles (280 ns at 50 MHz) after a trial code changes and 30 cycles after a chopper change. A trial bit is kept while the group is not larger than its reference, and the final trim is the rounded mean of the codes of both chopper positions, (code0 + code1 + 1) >> 1, so the comparator's offset cancels. After the last group `cal_busy` falls and `cal_valid` rises on the same edge. A calibration started at `t0` takes 32 + 15 x 230 = 3482 clock periods (69.64 us at 50 MHz). These cycle counts follow from the logic and are checked by its testbench on the routed netlist.

### Trim port

The trim port lets you store the trims of a calibration and restore them without calibrating again.

| Pin | Use |
|---|---|
| `trim_sel[4:0]` | selects the group: 0 is `b2`, 1 is `b3`, 2 to 16 are `t0` to `t14`, and 17 to 31 select none |
| `trim_wdata[5:0]` | code to write, 0 to 63, with 32 the group's own current |
| `trim_we` | high at a rising edge of `clk` to write |
| `trim_rdata[5:0]` | stored code of the selected group, 0 for 17 to 31 |
| `cal_busy` | while it is high, every write is refused |

To write a trim, set `trim_sel` and `trim_wdata` and hold `trim_we` high across one rising edge of `clk`. The trim takes the new code at that edge. `trim_rdata` follows `trim_sel` without a clock, so to read a trim you set `trim_sel` and read `trim_rdata` one clock period later. A write at an edge where `cal_busy` is high is refused and the trim keeps its value, so read the code back through `trim_rdata` to confirm a write. While a calibration runs, `trim_rdata` of the group under search shows its trial codes. Writes are accepted in power-down while `clk` runs and while the macro wakes, so you can restore the trims before the lines are released. In the waveform below `t2` holds code 38, edge 2 writes code 45, and edge 4 refuses a write of code 20.

```
clk edge             1       2       3               4       5
                     |       |       |               |       |
                      ___     ___     ___             ___     ___     ___
clk          ________|   |___|   |___|      ..   ____|   |___|   |___|
trim_sel     ====X= 4 (t2) ==============   ..   ========================
trim_wdata   ============X 45 ===X=======   ..   X 20 ===X===============
                          _______                 _______
trim_we      ____________|       |_______   ..   |       |_______________
                                       __        ________________________
cal_busy     _________________________|     ..
trim_rdata   =====X= 38 ======X= 45 =====   ..   ===== 45 ===============
```

## Connecting `vssa`

The unit array returns its 2.56 mA through two `vssa` pins of 3 um Metal2, 60.8 um long, along the top and the bottom of its guard ring. You must join the macro's `vssa` to both pins along their whole length, with Metal2 at least 3 um wide or a wider bus stacked onto them through vias along the full length, and take the source of the bias replica from the same point. Each pin alone carries twice the array current at the Metal2 limit of 2 mA/um (SG13G2 Process Specification, section Maximum Current Densities). The source rises in the table below are solved with only these two pins held at 0 V. In solves of the layout script with other pin sets, run while the pins were chosen and not kept, a join at one side only gave a mean rise of 0.41 mV at 27 C (0.54 mV at 105 C), and a single 1 um tap 0.68 mV (0.89 mV at 105 C), against a budget of 0.75 mV.

## Characteristics

The figures come from `signoff run signoff/dash_steer.toml` in the clean-clone CI run of commit 1caa6a0, which ended SIGNOFF PASS. Every figure in this table is taken with `code[1:0]` low and every trim at code 32. The source column tells you what each figure was computed from:

- *extracted*: ngspice at transistor level, with the unit array extracted from its layout with its capacitance, the other analog blocks as schematics with estimated wire loads, and the logic (where it acts) as the routed gate netlist on the kit's cells, at transistor level in the wake-up and glitch rows and the function row at typical, and in Icarus through `d_cosim` with a kit buffer at transistor level on every line in the power, power-down, stress and function rows at slow and fast;
- *model*: the static-error model, fitted to an operating point of the same extracted netlist at the same corner;
- *flow*: the kit's stock OpenROAD flow and OpenSTA on the routed front end;
- *Icarus*: the front end's testbenches in Icarus Verilog.

The corners are typical (tt, 3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -40 C, passives at their worst case) and fast (ff, 3.6 V, 1.32 V, 105 C, passives at their best case). Linearity is the worst of 8 fixed-seed mismatch samples at each corner.

| Parameter | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| DNL, worst of 8 samples | at most 0.5 LSB | 0.194 | 0.212 | 0.173 | extracted |
| Endpoint INL, untrimmed, worst of 8 samples | at most 1.0 LSB | 0.294 | 0.321 | 0.259 | extracted |
| INL under a 2 mV threshold gradient along x | at most 0.25 LSB | 0.0078 | 0.0100 | 0.0054 | extracted |
| INL under a 2 mV threshold gradient along y | at most 0.25 LSB | 0.0061 | 0.0072 | 0.0037 | extracted |
| INL along x with a row-order placement, for comparison | none | 0.027 | 0.030 | 0.024 | extracted |
| INL along y with a row-order placement, for comparison | none | 0.436 | 0.476 | 0.385 | extracted |
| Full-scale current | 2.4735 to 2.6265 mA | 2.5527 | 2.5512 | 2.5565 | extracted |
| Wake-up from `pd` release to within 0.5 LSB | at most 1 us | 0.693 | 0.693 | 0.693 | extracted |
| Largest sum of both output currents above settled, from the fall of `pd` (from the release of `rst_n`), apart from the 5 ns after the lines move | at most 5 % | 2.10 (1.98) | 2.24 (2.17) | 1.65 (1.69) | extracted |
| Lowest output voltage over the same span, both releases | at least 1.75 V | 2.249 | 1.855 | 2.641 | extracted |
| Sum of both output currents against settled 1 ns before the lines move, from `pd` (from `rst_n`) | at most 0.05 % | 0.0379 (0.0176) | 0.0220 (0.0099) | 0.0463 (0.0254) | extracted |
| Power-down current into `vdda`, `ioutp` and `ioutn` (analog and load supplies), reference off | at most 2 uA | 0.005 | 0.004 | 0.036 | extracted |
| Power-down current as above, fast at 105 C with `vdda` 3.0 V and `vddd` 1.08 V | at most 2 uA | | | 0.030 | extracted |
| Power at codes 0 and 255 alternating at 50 MS/s, less the steered current and the logic | at most 2 mW | 1.214 | | | extracted |
| Worst settled error over a 10-bit code sequence at 50 MS/s, with the 8-bit steps 255 to 0 to 255 and 170 to 254 to 85, in LSB | at most 1 LSB, and 0.1 LSB by the project's own row | 0.058 | 0.067 | 0.054 | extracted |
| Phase margin of the bias loop | at least 60 deg | 88.3 | 88.4 | 88.2 | extracted |
| Crossover of the bias loop | reported | 4.84 MHz | 5.34 MHz | 4.21 MHz | extracted |
| Lowest switch common node through code changes | at least 0.95 V | 1.93 | 1.60 | 2.25 | extracted |
| Mean source rise of the units over the drawn `vssa` metal, from the two pins | at most 0.75 mV | 0.127 | 0.094 | 0.166 | extracted, with the project's own resistance solve |
| INL from the source rises alone | at most 0.1 LSB | 0.0023 | 0.0037 | 0.0013 | extracted |
| Major-carry glitch impulse, 127 to 128 and back | at most 5 pV s, stretch, missed after another routing | 4.44 | 4.89 | 4.44 | extracted |
| SFDR of a 1.013 MHz tone at 50 MS/s, level that 99 % of arrays reach | at least 55 dBc | 59.3 | 58.5 | 60.3 | model |
| Share of 10,000 arrays that meet the DNL and INL limits | at least 99.9 % | 100 | 100 | 100 | model |
| Largest per-code INL difference, model against transistors, 3 samples | at most 0.15 LSB | 0.0022 | | | model and extracted |
| Measured unit spread against the population's sigma(I)/I, worst of 3 samples | at most 15 % | 5.0 | 4.8 | 5.3 | model and extracted |
| Setup slack of the front end and the calibration engine, worst of slow and fast, 5 % derate | at least 0 ns | 1.876 | | | flow |
| Hold slack of the front end and the calibration engine, worst of slow and fast, 5 % derate | at least 0 ns | 0.119 | | | flow |
| Detailed-route violations of both logic blocks | 0 | 0 | | | flow |
| Logic leakage of both blocks, slow corner of the flow | reported | 1.304 uW | | | flow |
| Failed checks of both blocks' testbenches, RTL and routed netlists | 0 | 0 | | | Icarus |
| Outputs unknown after reset or power-down | 0 | 0 | | | Icarus |

The bias loop is broken at the gates of the five replica units, and its loop gain is minus the signal returned at `vbias` over the one injected there, 31 to 32 dB at 1 kHz. It stays that low because the `vcas` branch is mirrored from `vbias` and lowers the impedance at the replica's cascode drain. The function error is largest at 10-bit code 1016 after 680 at every corner, where a step of 336 LSB10 leaves its tail in the bias one sample later. At the crossings of the ranges, run outside CI before the 10-bit cells and listed in the design notes, it reached 0.066 to 0.076 LSB at the hot corners, within the project's 0.1 LSB but above its 0.05 LSB goal.

The flow's timing corners are its own: slow at 1.08 V and 125 C, fast at 1.32 V and -40 C. The glitch impulse is larger from 128 to 127, where the entering bits switch before the leaving segment. It exceeds the 5 pV s stretch goal, and it moves by a few pV s with the routing of the front end. The run in the table stayed under 5 pV s, but a rebuild of commit f519888 from source, with another routing of the logic, gave 5.83, 7.63 and 5.26 pV s at typical, slow and fast (extracted array, same bench). The glitch and SFDR rows are stretch goals of the specification and gate nothing.

The model takes these parameters from its operating points:

| Model parameter | Typical | Slow | Fast |
|---|---|---|---|
| Unit gm/I, mean of 256 units | 6.5 /V | 7.1 /V | 5.7 /V |
| sigma(I)/I of one unit, from the kit's mismatch constants | 1.46 % | 1.59 % | 1.29 % |
| Output conductance of one segment | 9.8 nS | 14.0 nS | 7.5 nS |
| Load seen at full scale | 399.9 ohm | 435.2 ohm | 365.7 ohm |
| Median SFDR of the population | 67.3 dBc | 67.2 dBc | 67.4 dBc |
| Lowest output resistance of a segment | 102.4 MOhm | 71.7 MOhm | 133.5 MOhm |
| Lowest output resistance of a binary group (`b3`) | 188.2 MOhm | 127.7 MOhm | 250.4 MOhm |

The table comes from the unseeded runs of the model bench in the same CI run (extracted array, schematic cascode row). Each segment needs at least 4.6 MOhm to keep the output-resistance bow within 0.1 LSB, so the lowest segment has about 15 times that at the slow corner. In the seeded draws of the same run the lowest segment had 60.5 MOhm (slow).

The agreement row (`model_agreement`) compares the model with the code staircase of the same ngspice run and mismatch draw, since the model is fitted to that draw's own unit currents. It shows that the model's sums, output conductances and load solve reproduce the transistors (group currents within 0.0006 LSB, per-code INL within 0.0022 LSB). It does not show that the population is right, because yield and SFDR spread every unit by the sigma(I)/I of the kit's mismatch constants, which no single draw tests. The project's row `model_spread` holds that sigma against the transistors. In 3 seeded runs at each corner, the measured spread of the 256 unit currents must lie within 15 % of the population's sigma(I)/I, and the spread of one draw of 256 units scatters by 4.4 % of itself. In the CI run the spreads were as follows, with an error of at most 5.3 %.

| Corner | sigma(I)/I of the population | Measured spread, samples 1, 2 and 3 | Largest error |
|---|---|---|---|
| Typical | 1.46 % | 1.38, 1.45, 1.47 % | 5.0 % |
| Slow | 1.59 % | 1.51, 1.58, 1.61 % | 4.8 % |
| Fast | 1.29 % | 1.22, 1.28, 1.30 % | 5.3 % |

## 10-bit mode

The same pins carry a 10-bit code. One LSB10 is 2.5 uA and code 1023 sinks 2.5575 mA from `ioutp`. `code[9:6]` drives the 15 segments, `code[5:2]` the binary groups and `code[1:0]` two sub-LSB cells of 5 and 2.5 uA. A third sub-LSB cell of 2.5 uA stays on `ioutn` and serves only in the calibration's references.

The 10-bit linearity rests on a foreground calibration of the binary groups `b2` and `b3` and of every segment. Each of these groups has a 6-bit trim of 0.25 uA steps: an 8 uA bleed from `vdda` comes off the group, and code 32 of the trim adds it back, so the range runs about 8 uA either way. A calibration compares each group with the sum of the groups below it and the third sub-LSB cell, one LSB10 larger than that sum, in a current comparator whose chopper exchanges its inputs. Every group is searched in both positions of the chopper, 6 successive-approximation steps each, and the trim is the rounded mean of both codes, so the comparator's offset cancels.

The macro runs this sequence when you raise `cal` (Calibration, under Operation). The calibrated figures in the table below come from the linearity bench, which runs the same search on each mismatch draw from transistor operating points (the static search), with a 2 uA comparator offset in both chopper positions, and applies the trims it finds through the core's trim lines in the same ngspice run. The 10-bit DNL and INL are the group currents of the trimmed operating points summed code by code with the load closed. On two samples at typical a staircase of all 1,024 codes with the same trims agreed with the sums within 0.027 LSB10. The calibration bench holds the macro's own search to the static search. On two mismatch samples at every corner it writes the static search's trims of `b2` and `b3` through the trim port, calibrates `t0` on transistors, and compares the code found with the static search's, which the `calibration` row allows to differ by one step. Without calibration, with every trim at code 32 after `rst_n`, you get the untrimmed 10-bit figures in the last table below.

| Parameter | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| DNL at 10 bits with the trims of the static search, worst of 8 samples | at most 0.5 LSB10 | 0.272 | 0.291 | 0.289 | extracted, summed |
| Endpoint INL at 10 bits, same | at most 1.0 LSB10 | 0.294 | 0.554 | 0.226 | extracted, summed |
| Full-scale current at code 1023 | 2.4735 to 2.6265 mA | 2.5604 | 2.5590 | 2.5640 | extracted |
| Wake-up from `pd` release to within 0.5 LSB10 at code 1023 | at most 1 us | 0.694 | 0.694 | 0.698 | extracted |
| Worst settled error over the 10-bit code sequence at 50 MS/s | at most 1 LSB10 | 0.231 | 0.267 | 0.216 | extracted |
| Trim at code 32 against its bleed, worst group | at most 0.05 LSB10 | 0.012 | 0.015 | 0.002 | extracted |
| Change of a group's current moved from `ioutp` at code 511 onto a calibration bus | at most 0.04 LSB10 | 0.00004 | 0.00014 | 0.00020 | extracted |
| Calibration on transistors: the engine's code of `t0` against the static search of the same draw, worst of 2 samples | at most 1 step | 1 | 1 | 0 | extracted, logic through `d_cosim` |
| Calibration time of the whole sequence at 50 MHz | at most 200 us | 78.84 | | | extracted, logic through `d_cosim` |
| Searches at an end of the trim range, 8 samples | 0 | 0 | 0 | 0 | extracted |
| Comparator offset before chopping, worst of 4 samples | at most 2 uA | 1.61 | 1.73 | 1.48 | schematic |
| Comparator decision with 0.1 uA beyond the trip, after an 8 uA step | at most 320 ns | 191 | 188 | 191 | schematic |
| Comparator input-referred noise, estimate from `.noise` | at most 0.03 uA rms | 0.021 | 0.019 | 0.022 | schematic |
| Comparator current with `cmp_en` low | at most 0.01 uA | 0.0005 | 0.0004 | 0.0027 | schematic |
| Bus level against `vdda` - 0.5 V, 40 to 160 uA | at most 0.25 V | 0.039 | 0.053 | 0.121 | schematic |
| Largest voltage held for 1 ns across an lv device, reset through power-down and wake-up | at most 1.32 V | | | 1.320 | extracted |

*Extracted, summed* figures are the group currents of operating points of the extracted netlist summed code by code with the load closed. *Schematic* figures come from the comparator alone on its schematic between bench sinks.

The comparator's offset before chopping is the largest trip of 4 fixed-seed samples at each corner, with 40 and 160 uA on each bus. Its noise is an estimate from `.noise` over the bandwidth of its decision node, since ngspice's devices are silent in transient. The comparator needs 0.5 us after `cmp_en` rises before its first decision, because the bus levels take about 0.34 us to settle, and the calibration gives it 32 clock cycles, 0.64 us at 50 MHz.

| Untrimmed 10-bit figure, for the record | Typical | Slow | Fast | Source |
|---|---|---|---|---|
| DNL at 10 bits, every trim at code 32, worst of 8 samples | 0.82 | 0.97 | 0.68 | extracted, summed |
| Endpoint INL at 10 bits, same | 1.19 | 1.33 | 1.05 | extracted, summed |

## Input timing

Each input is timed against the rising edge of `clk` at its pin by the `flow` bench (`synth/flow_figures.py`), with OpenSTA on the routed front end and the routed calibration engine and their extracted parasitics, at the flow's slow and fast corners with the 5 % derate. Every input is driven by an sg13g2_buf_4 cell, as in the flow's constraints. The figures below come from the flow bench of the CI run named under Characteristics. Where an input reaches both blocks (`pd`, `rst_n`), the table gives the later of the two. A negative hold or removal time means that the input may already change that long before the edge.

| Pin | Requirement | Slow (1.08 V, 125 C) | Fast (1.32 V, -40 C) |
|---|---|---|---|
| `code[9:0]` | setup | 0.593 ns | 0.244 ns |
| `code[9:0]` | hold | -0.301 ns | -0.125 ns |
| `cal` | setup | 1.134 ns | 0.461 ns |
| `cal` | hold | -0.783 ns | -0.315 ns |
| `trim_sel[4:0]` | setup | 4.238 ns | 1.744 ns |
| `trim_sel[4:0]` | hold | -0.399 ns | -0.140 ns |
| `trim_wdata[5:0]` | setup | 2.318 ns | 0.958 ns |
| `trim_wdata[5:0]` | hold | -0.468 ns | -0.183 ns |
| `trim_we` | setup | 2.600 ns | 1.069 ns |
| `trim_we` | hold | -0.787 ns | -0.311 ns |
| `pd`, falling | recovery | 1.415 ns | 0.605 ns |
| `pd`, falling | removal | 0.085 ns | 0.059 ns |
| `rst_n`, rising | recovery | 2.599 ns | 1.099 ns |
| `rst_n`, rising | removal | 0.021 ns | 0.039 ns |

`code` must therefore be stable from 0.593 ns before an edge until 0.125 ns before it, and the trim port from 4.238 ns before an edge until the edge. `pd` and `rst_n` reach only the asynchronous clears, so their assertion needs no clock and only their release is timed. A release inside the recovery and removal window is absorbed by the two release flip-flops ahead of the front end's count, which delays the wake-up by at most one clock, and leaves the engine idle, since a calibration needs a rising edge of `cal` after the release.

## `iref` pin voltage

The `fullscale` bench prints the `iref` pin voltage of its operating point at code 255 with the reference at 45, 50 and 55 uA. The figures come from the fullscale bench of the CI run named under Characteristics, with the unit array extracted and the bias as its schematic. The reference source must keep its current at these pin levels.

| Reference | Typical | Slow | Fast |
|---|---|---|---|
| 45 uA | 0.893 V | 0.972 V | 0.806 V |
| 50 uA | 0.912 V | 0.988 V | 0.827 V |
| 55 uA | 0.929 V | 1.004 V | 0.846 V |

## Curves

Each plot is drawn by `doc/plots.py` from the run folders of the CI run of commit ff74c95. The wake-up plot was drawn again from the same folders after its title was corrected to code 1023, and the others were copied from the run's `build/plots/`. `make test` draws them into `build/plots/` at its end, and `make plots` draws them again from the last `signoff run`.

![INL and DNL against code](inl_dnl.png)

The worst of the 24 mismatch samples, slow sample 5, from the transient code staircase of the linearity bench with the extracted array and the switch gates held at the rails where their drivers settle.

![Wake-up](wakeup.png)

The `ioutp` current (solid) and the sum of both output currents (dashed) at code 1023 as `pd` falls at 0.1 us, with the logic acting and the 10 pF `vcas` capacitor fitted. The sum rises to its settled 2.57 mA, at most 2.3 % above it, while the count holds every unit on `ioutn`, and the lines move at 0.79 us. The short spike there is the switching transient of the outputs.

![Power-down entry](powerdown.png)

The current from the analog supply, the load supply included, as the macro leaves reset at 1.02 us, wakes, and enters power-down at 1.9 us with the reference removed and the clock stopped. The front end acts through `d_cosim`, so the macro starts awake and is parked by the held reset in the first microsecond. The power-down row averages the last 0.4 us.

![Model output spectrum](spectrum.png)

The spectrum of the array at the 99 % SFDR level of the model's population at typical. Only static errors are in the model, so the spectrum holds no settling or glitch energy.

![Model population](yield.png)

Worst |INL| and |DNL| of each of the 10,000 model arrays at typical, with the limits dashed.

![Unit array layout](unit_array.png)

The unit array as drawn by `layout/unit_array.py`, with the p+ guard ring, the dummy ring and the `vssa` grid.

## Limits of this data

Only the unit array is drawn. The bias, with its 10 pF `vcas` capacitor, the cascode row, switch pairs, drivers and every block of the 10-bit mode are simulated as schematics with estimated wire loads, so the glitch, wake-up, function and power figures will move once they are drawn and extracted. Only capacitance is extracted, and the array's `vssa` resistance enters through the project's own mesh solve. The SFDR is a static figure from the model and leaves out settling and glitch energy. Noise is not characterised, except the comparator's estimate from `.noise`. The 10-bit linearity figures use the trims of the static search. The macro's own search runs on transistors only for `t0`, in the calibration bench, and the whole sequence is checked against the static search's codes only in Icarus, on stored draws of the group currents. The drift of a calibration over temperature has not been run, so no temperature window is given for a calibration yet.
