Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each finding came with a failing case worked through step by step. Findings 1 to 9 were checked against the kit's model cards or the sign-off tool's documentation before the plan was changed. Findings 10 and 11 came from a second reading of the plan, with nothing simulated, and were taken into the design as they stand. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A pfet_01v8 input pair needs 0.85 V of VSG at tt and 0.92 V at ss, 0 C. At vcm = 0.50 V and vdd = 1.1 V its tail sits in triode and the pair carries picoamps, so every decision fails at ss.
     - high
     - nfet_01v8_lvt pair with an NMOS tail from vbn, vcm = 0.55 V, lvt PMOS in the bias mirror.
     - comp_resolve at ss, which also prints the tail's drain-source voltage with the top plate at vcm - 0.12 V and vcm + 0.12 V.
   * - 2
     - Only the pair was in the offset budget. The latch carries the pair's current in weak inversion, so its mismatch refers to the input almost one to one. The published latch sizes give 50 mV at 3 sigma.
     - high
     - Pair and latch each get about 1.0 mV of sigma (pair about 60 um2 of nfet_01v8_lvt, latch devices about 25 um2). Top-plate parasitics budgeted at 250 fF, so at least 88 % of each step reaches the comparator at ff.
     - comparator_offset (30 samples). The top-plate ratio printed by droop (top_ratio).
   * - 3
     - Two swapped bit lines could not move dnl if the model took its weights from the capdac alone, so that planted fault would go uncaught.
     - high
     - The model takes its weights through adc_analog, one dac input at a time, and the swap is planted between the dac pins and the bpswitch inputs.
     - The planted fault ``dac_bit_swap`` (dac5 and dac4 exchanged between the pins and their switches), with fails = "spec:dnl".
   * - 4
     - With the kit's latch-based gate, track enabled by state 0 pulses in cycle 1, after the MSB trial is set, and every code reads 128. A ring reset into state 0 skips the first sample, and code 16 reads 255.
     - high
     - track gated on clk with enable = state 9, strobe gated on the inverted clk with enable = states 1 to 8, reset into state 9 with data at 0, data loaded at the edge that enters cycle 9.
     - adc_dc, whose first conversion after reset is code 16, and logic_bench, which checks one track pulse in every cycle 0 and the first code after each reset release.
   * - 5
     - ngspice's dac_bridge defaults to 1.0 V and 1 ns edges. track at 1.0 V leaves the top-plate switch near threshold at ss, so adc_dc would pass or fail for the bench's sake.
     - medium
     - Every bridge drives out_high = vdd with thresholds at half of vdd and edges of a few ns.
     - adc_dc prints no figure when track never reaches 95 % of vdd.
   * - 6
     - A droop bench that held the top plate at vcm - 0.25 V read 20 to 30 times the real leakage. The MSB trial never leaves vcm +/- 0.115 V, and only for one cycle.
     - medium
     - The bench samples vin = 0 and 250 mV, applies the cycle-1 pattern and holds it 1 ms, and prints the larger drift. The allowance is taken at ff with cap low (1.93 pF, 0.47 pA).
     - top_plate_droop.
   * - 7
     - The power rows passed with a dead comparator or a bias stuck at zero.
     - medium
     - power_nw is printed only when the three codes are right and the comparator tail is within 20 % of 75 nA.
     - power, which prints no power figure for a wrong code or a tail outside 75 nA +/- 20 %. No planted fault runs the power bench, so this guard has not been seen to trip in CI. The bias start-up fault is caught by bias_startup alone.
   * - 8
     - A droop row on the drawn array alone could not fail, because the kit's MIM model has no leakage.
     - medium
     - The array's own droop deck includes the tpswitch and comparator netlists.
     - top_plate_droop in the array's own configuration on the drawn and extracted array.
   * - 9
     - The CI estimate counted 16 full-ADC runs where the rows ask for 21.
     - low
     - Recounted. Each offset search is bounded to +/-12 mV in eleven strobes, and a sample at the bound gives no value.
     - The CI time recorded in the README.
   * - 10
     - Only the top plate floated. At each strobe the pair's drains moved and put charge on the top plate through their overlap capacitance (10 fF moving 0.3 V is 3 fC, over 1 LSB), while the other input sat on the stiff vcm source. Charge that returns at latch reset does not undo a decision.
     - high
     - The comparator's other input floats on an equal capdac sampled from vcm by an equal tpswitch, so kickback, switch charge and leakage are common-mode. The pair's drains are precharged between strobes, so its current keeps flowing.
     - dc_codes_typical. comp_offset and comp_resolve decide on held charge on both arrays.
   * - 11
     - If the model takes each bit weight by stepping that bit alone from vcm, bit 7 moves the top plate by about 110 mV. A 4 % change of the pair's gate capacitance over that swing reads as half an LSB of MSB error, which a real conversion, deciding near vcm, never sees.
     - medium
     - The weight characterisation samples vin at each bit's nominal weight and then applies the bit, so the top plate returns near vcm, and the weight comes from vin and the small residue.
     - The model's characterisation (``model/characterise.py``) runs the weights bench inside model_linearity and model_match at each corner, so dnl and model_agreement rest on weights taken this way.

Review of the plan for the drawn array and the model
----------------------------------------------------

A second review read the specification, the plan for the drawn array and the model, the locked limits and the landed design of the first release, hunting faults between the parts. Each finding was checked against the landed netlists or the kit's layer stack before the plan was changed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - A met4 top-plate grid over the met2 bit-line channels adds 11 to 29 aF at every crossing, in proportion to the line's length and not to its units. Code 127 would lose 0.25 LSB at tt and 0.31 LSB at ff.
     - medium
     - The top plate's met4 straps run only along the columns over capm and join north of the array, opposite the pins, so no top-plate metal crosses a channel. The lines beside the capm edges of each channel, which still couple to the top plate along their length, carry vss and bits 8 and 7.
     - The weights bench on the extracted array, which prints each bit's weight and the step errors at 63/64, 127/128 and 191/192 (README).
   * - 13
     - A model that adds droop as one signless drift gives a false DNL of about 0.1 LSB at 127/128, because the real leakage follows the top plate's distance from vcm and changes sign.
     - medium
     - The droop deck prints the signed drift at vin = 0 and 250 mV and the held distance from ref. The model uses a rate in proportion to v_top - v_ref, fitted through zero to both.
     - droop prints drift_low_lsb, drift_high_lsb, held_low_mv and held_high_mv, and its hold now runs gear at reltol 1e-6 so that the drifts are the leakage and not the solver (design notes). The characterisation fits the rate at each corner for dnl and model_agreement.
   * - 14
     - comp_offset prints the trip point as top - ref at which the output falls. A model that adds it with the other sign doubles the offset's effect instead of cancelling it.
     - low
     - The model decides comp = 1 when v_top - v_ref < v_offset.
     - ``tests/test_model.py``: a trip point of one top-plate LSB moves every code-centre input up by one code, and minus one LSB moves them down.
   * - 15
     - The crossings set corners of transistors only. Low MIM capacitance against slow, cold transistors and high capacitance against fast, hot transistors at low supply were never run.
     - low
     - The crossings add ss at 1.1 V and 0 C with res and cap low, and ff at 1.1 V and 70 C with res and cap high.
     - ``make crossings`` and its table, on the schematic and on the extracted array.

Waveform review of the first release
------------------------------------

One reviewer ran the landed benches and decks of its own on internal nodes at tt, ss, ff and the comparator's crossings. Finding 17 comes from reading the RTL and was not simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - droop at ff read 0.146 LSB at ngspice's default gmin of 1e-12 S and 0.026 LSB at 1e-15. The default puts about 1 pA a volt across every junction, twice the leakage that the row allows, and the design note that blamed the switch's pfet rested on it.
     - medium
     - Both sign-off configurations set gmin = 1e-15, where adc_dc and power still converge. The design note is corrected and keeps both figures.
     - droop in both configurations (0.023 LSB on the extracted array at ff, 0.026 LSB on the schematic). With the hold later run at gear and reltol 1e-6 it reads 0.0023 LSB, and the design notes keep the settings tried.
   * - 17
     - rst_n reaches the ring's flops directly. A release inside their recovery window can free state 0 and not state 9, so track pulses again under the MSB trial, or the reverse.
     - low
     - A two-flop reset synchroniser on clk that asserts at once and releases on the clock.
     - The logic reset test in logic_bench, which releases rst_n at several phases of the clock and checks each first conversion.
   * - 18
     - The error budget has no noise term. The comparator's .noise estimate gives 92 to 132 uV rms over its integration time and kT/C of both arrays adds 64 uV, so 0.13 to 0.17 LSB rms that the silent transistors never show.
     - low
     - The model adds a seeded Gaussian of the comparator's .noise estimate at each decision, and draws the kT/C of both arrays once a conversion when track falls. The datasheet gives both as estimates.
     - model_linearity and model_match with noise on. ``benches/comp_noise.sp`` gives the estimate at each corner inside the characterisation.

Other repairs from the review of the first release:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Test or run
   * - The switch cells were typed out by a script with a label on every pin, so their signal path could not be followed on the drawing.
     - bpswitch and tpswitch are drawn in xschem with wires on their signal path and the reasons for their sizes beside the devices. The script is gone.
     - The netlists before and after were compared once, device by device, and adc_dc and comp_resolve were run at tt.
   * - The comparator and bias schematics held devices and net labels but no wires, so their signal path could not be followed on the drawing.
     - Both are drawn with wires: the comparator's pair, tail, transfer gates, precharge and latch in two mirrored columns, then the inverters and the NOR latch, and the bias's beta-multiplier loop with its resistor, mirror and start-up. The bias resistor is placed as two instances (one strip and the other 23) so that its middle net can be wired. Devices, sizes and nodes are unchanged.
     - The netlists before and after were compared once, device by device with node names, and comp_resolve and bias_startup were run at tt.
   * - adc_dc and power each carried their own loop that reads the data bits into codes.
     - One include file, ``benches/codes.inc``, reads and prints the codes for both decks.
     - adc_dc and power at tt print the same figures as before.

Review of the landed releases 0.2 and 0.3
-----------------------------------------

The landed design was read and run at tt, ss, ff and at ff with 1.1 V, with decks written for the review, and every claim of the documents was held against the code and a clean-clone CI run. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - model_agreement cannot fail for a model error under half an LSB. model_match converted only code centres, so a model whose MSB weight is 0.45 unit off (DNL 0.49 LSB) returns the same eight codes.
     - high
     - model_match converts 14 inputs at every corner: the eight code centres and a quarter LSB either side of the 63/64, 127/128 and 191/192 carries. At tt it also reads top - ref 2 us before each strobe on transistors and in the model, with the model's noise and kT/C off, and prints the largest difference in top-plate LSB. A row of our own holds it to 0.1 LSB on the strobes within 8 LSB of the decision. Far from the decision the model's constant parasitic differs from the pair's input capacitance by up to 0.26 LSB, which moves no code, and that figure is printed beside it.
     - model_residue (tt) and model_agreement (every corner). The planted fault ``model_parasitic_array_only`` takes the array's own 48 fF for the whole top-plate parasitic. Its codes stay equal and the residue row fails (0.58 LSB). ``make model-mismatch`` runs the comparison under mismatch seeds, outside CI, with its results in the README.
   * - 20
     - The comparator's offset in a conversion looked about twice what comp_offset measured (about 2.0 mV of sigma from adc_dc's code shifts in five seeds, against 0.92 mV from 30 single-strobe searches).
     - high
     - Traced by holding one block at a time on its nominal draw under adc_dc's own seeds: the whole shift follows the input pair's threshold mismatch, and a single strobe on the same draws lands inside the bracket of the conversion's 64 decisions in all five seeds. The old bench drew other devices than adc_dc under the same seed (finding 26). No circuit change was needed. comp_offset now places adc_analog first and searches the trip point at the MSB decision of a conversion, with the logic's timing and edges, in about 15 s a sample.
     - comparator_offset on the new bench (30 samples). The bench's offset and adc_dc's code shift agree within 0.35 LSB in seeds 1 to 5 (design notes). The datasheet gives the ADC's offset error under mismatch.
   * - 21
     - Droop was held to its row only at ff and 1.3 V. At ff, 1.1 V, 70 C it is 0.112 LSB.
     - medium
     - A row of our own runs the droop deck at ff with vdd = 1.1 V against the specification's 0.25 LSB. The model keeps its droop rate fitted through zero, because at the sign-off corners the drifts move no code.
     - top_plate_droop_low_supply. The datasheet gives the droop at 1.1, 1.2 and 1.3 V.
   * - 22
     - CI took 26 to 49 minutes against the 30-minute aim, with the power bench at 16 to 28 minutes on one thread.
     - medium
     - The power bench and adc_dc solve with KLU, which took the power bench from 17.4 to 13.1 minutes on one thread and adc_dc about 5 s shorter with every printed figure unchanged. The lock lists the power rows first, so the power bench starts first. Its record cannot be shorter (reset, one settling conversion and the two conversions whose energy is integrated), and its tolerances and 1 us step limit keep the kit-cell state ring right, as the design notes show. The 4.3 minutes an adc_dc run was not reproduced: 80 to 134 s a run here, on one thread.
     - The README's CI time, power bench time and budget table.
   * - 23
     - Texts that claimed more than was run: the power guard's coverage, the seed 4 explanation, two review rows still pending, the tt noise figure, the array's wiring split, one-off figures without a command, the polarity fault's comment, the note on ``>`` in ``if``, the unjudged swing_wrong, the logic test's ``int`` argument, the droop hold time copied by hand.
     - low
     - Each text corrected or given its command. comparator_swing, a row of our own, judges swing_wrong at every corner. The logic test takes its argument as a four-state vector, so an unknown output fails it. The droop deck prints its hold time and the characterisation reads it.
     - A reading of the changed texts. comparator_swing, and the logic test (an unknown against a known value fails, checked once with a three-case test).
   * - 24
     - Nothing shows that the bias's beta-multiplier loop is stable.
     - low
     - None needed. With K = 8 in weak inversion the loop gain broken at M2's gate is 1/(1 + n ln 8), about 0.25 at every corner whatever R, supply or temperature, so a loop-gain row could not fail, and a dead core would read 0 and pass. The risk is the choice of operating point.
     - bias_startup at every corner.
   * - 25
     - The documents departed from the style of the project: the README repeated the datasheet's tables and the history of the offset and the top-plate budget, documents opened with outlines, design limits were cited from the plan, deck titles summarised their steps, and some comments restated the line below.
     - low
     - The README keeps a short results table and points to the datasheet, limits of our own are stated with their reasons, deck titles are short, and the outlines and restating comments are gone.
     - A reading of the changed texts.

Review of the plan for releases 0.4 and 0.5
-------------------------------------------

One review read the plan for these releases against the landed decks and signoff's scheduler. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - Draws follow instance order, so comp_offset's comparator was not adc_dc's comparator under the same seed, and the droop deck's two adc_analog instances drew differently from each other. A model_match under mismatch could not pass even for a perfect model.
     - high
     - Every deck that characterises a block for the model places adc_analog first and drives its pins: weights, comp_offset, droop (both holds in turn on one instance) and comp_noise.
     - ``make model-mismatch``: top_ratio moves by the same amount from nominal in the weights deck and in the conversions, within 1.5e-5, in seeds 1 to 5, and comp_offset reads the same pair thresholds as adc_dc at seeds 2 and 5.
   * - 27
     - An offset bench that searches over whole conversions would cost about 215 core-minutes.
     - high
     - The search runs cycles 0 and 1 of a conversion only, eleven steps of 201 us each, since the trace showed that nothing later in a conversion moves the trip point.
     - comparator_offset, about 15 s a sample (the README's budget).
   * - 28
     - Release 0.4's additions would overrun 30 minutes by arithmetic alone.
     - high
     - A budget in core-minutes for every run, the fault stage and each configuration (README). The offset bench takes about 15 s a sample, the residue comparison sits inside model_match, which already runs the transistors, and the droop deck solves with KLU, so the runs of this release fit beside the power bench.
     - The README's budget table and CI time.
   * - 29
     - An extracted comparator renumbers its devices, so the power bench's tail current and comp_noise's device noise, both read by device name, would void their runs once the comparator is drawn.
     - high
     - The power bench's guard reads a replica of one tail device that the bench hangs on the net vbn inside adc_analog, three times its current against 75 nA +/- 20 %. comp_noise keeps the pair's and tail's own terms (finding 33), and the characterisation gives its deck the schematic comparator inside the run's otherwise extracted netlist.
     - power and model_match on the extracted comparator in the CI run that the README records.

Review of release 0.4 and of the plan for release 0.5
-----------------------------------------------------

One review ran the landed droop deck under mismatch seeds. A second read the plan for drawing the comparator, switches and bias against the landed schematics, with layouts and decks of its own. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - Droop at ff, 1.1 V, 70 C was met only at the nominal draw. Seeds 1 to 12 read 0.062 to 0.377 LSB, because the off switch's pfet (0.42/0.35 um lvt, about 28 mV of threshold sigma) leaks one e-fold more for each 42.5 mV of its draw.
     - high
     - M2 of tpswitch is 0.42/0.5 um, past the lvt pfet's threshold roll-off, which cut the nominal droop 25 times and its threshold sigma to about 24 mV. M1 grew to 0.84/0.35 um so that the top plate still settles at ss, 1.1 V, 0 C, to 12 uV of a full-scale step in the worst of 12 seeds. The design notes give every size tried.
     - top_plate_droop in the tpswitch configuration (ff, 1.1 V, 30 samples, mean + 3 sigma, extracted switch), and adc_dc and top_plate_parasitic on the resized switch.
   * - 31
     - A comparator pair drawn A B B A with two fingers each gives M1's drain both row ends and M2's the middle strip. With those areas comp_offset moved by 0.92 mV and comp_resolve decided wrong at -0.49 mV at tt.
     - high
     - Four 3 um fingers each in the order A A B B B B A A, so each drain is two inner strips, with the schematic at nf = 4 to give the same areas. d1 and d2, x1 and x2, and inp and inn are drawn as mirrors.
     - comparator_resolve at every corner in the comparator configuration, comp_offset on the extracted comparator in lastbit, and the planted slip ``comparator_pair_order`` (fingers A B B A A B B A), which comparator_resolve must catch.
   * - 32
     - The planted bias fault patched the schematic only. With the bias drawn, every bench would simulate the unchanged layout, so the slip could trip only the netlist match.
     - high
     - ``bias_kick_drain`` patches the schematic and the layout script together and is built by ``make netlists layout``, so LVS matches and the bench sees the fault.
     - bias_startup in the bias configuration, which gives no settling time at tt and ss under the fault.
   * - 33
     - A noise estimate read from the comparator's nets alone would be 95 % the precharge devices, which are off while the latch integrates, and would raise the estimate from 86 to about 410 uV.
     - medium
     - comp_noise keeps the pair's and tail's own terms by name on the schematic comparator and says so, because wiring adds no noise.
     - model_linearity and model_match, whose characterisation prints the estimate, on the extracted comparator.
   * - 34
     - A droop row for the tpswitch configuration at ff and 1.3 V, as first planned, reads 0.0026 LSB and could not fail. Zero and four times the drain area on the top node moved the droop at 1.1 V by under 1 %, so the drift is M2's channel and not its junction.
     - medium
     - The locked row runs at ff with vdd = 1.1 V under 30 samples at 3 sigma. The layout keeps the channels as the schematic draws them and adds no device on the top node.
     - top_plate_droop in the tpswitch configuration.

Review of the plan for the core as one macro
--------------------------------------------

One review read the plan for drawing adc_analog as one macro and for power-down and burst mode, with the design and the sign-off tool's documentation, and ran short decks of its own. A second read the layout scripts of release 0.5 line by line. Findings 35 to 38 concern power-down and burst mode, which are not built yet. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 39
     - A flat extracted core calls no comparator subcircuit and renames its inner nets, so comp_noise's probes and device names, and the swap of the schematic comparator into the run's netlist, would stop every characterisation on the extracted core.
     - high
     - comp_noise runs on a netlist of its own, spice/adc_analog.spice with the five schematic leaves, and says that it is a .noise estimate on the schematic. Weights, offset, droop and model_match's transistor conversions take adc_analog from the run's netlist, and the model benches list adc_analog among their cells.
     - model_linearity and model_match at every corner on the extracted core, with the noise estimate printed with its source.
   * - 40
     - LVS of a core listed alone cannot find its leaves, because subcircuits come only from the cell's own files, other listed cells or the kit.
     - medium
     - The core's schematic in its own configuration is a list of spice/adc_analog.spice and the five leaf netlists.
     - LVS of adc_analog in the core's configuration (919 devices and 17 ports match).
   * - 41
     - The drawn comparator tripped at +51 uV against +7 uV on its schematic, because inn ran 0.45 um below the pair's diffusion and inp 1.25 um below, so inn coupled 1.150 fF to the drains and inp 1.023 fF.
     - medium
     - The two input lines change places at the axis, so each passes both drains at both distances. inp's near segment runs 0.35 um below the diffusion and inn's 0.65 um, because inn's fingers sit in the middle of the row among more drain strips. inn and inp see d1 + d2 within 0.006 fF.
     - comp_offset at tt on the extracted comparator (+16.5 uV against +6.9 uV on the schematic, one search step 11.7 uV), and the trip point of model_linearity's characterisation on the extracted core.
   * - 42
     - The comparator's out pin sat on the inn edge, so in the macro the comp route would leave beside the top route, and 1 fF from comp to top is about 0.5 LSB kept on the floating plate.
     - medium
     - out leaves at the comparator's top edge beside strobe. No digital route runs beside top or ref in the core, and the extraction's coupling of every digital net to top and to ref is printed.
     - The coupling bench and its row of our own in the core's configuration (largest difference 0.0025 fF against 0.1 fF), and model_residue on the extracted core.
