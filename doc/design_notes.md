# Design notes

Figures come from `signoff sim` unless a note names another run. Until the array was drawn they are from the schematic (xschem netlists with estimated wire loads), from then on from the extracted array with the other blocks as schematics, and once every leaf was drawn from all five extractions, except where a note names the schematic.

## Comparator hysteresis from the SR latch on the latch nodes

The first comparator drove NAND gates straight from the latch nodes x1 and x2. At -0.49 mV the decision came out wrong. The NAND input capacitance depends on the gate's state, so the latch nodes were loaded unequally after each decision, and the trip point moved 1.35 mV towards the last decision (2.7 mV of hysteresis).

Fix: one small inverter on each latch node, feeding a NOR latch. Both latch nodes now see the same inverter input whatever the stored state, and the remaining shift is about 0.016 mV.

## ngspice control language

- `>` and `<` in a `let`, `echo` or `print` line are read as file redirection, so `let x = 2 > 1` sets x to 2 and writes a file named 1. In the condition of `if` and `while` they compare (ngspice 45, checked with a three-line deck). The decks use `gt`, `lt`, `eq` and `ne` throughout, so one form serves every line.
- `meas ... v(a,b)` fails inside `.control` with "no such vector". The decks build the difference with `let` first.
- `par('...')` is not available to `meas` inside `.control`. The power deck integrates vectors built with `let`.
- There is no `sum()`. The decks use `mean(x) * length(x)`.
- `linearize` starts a new plot, so scalars measured before it are reached as `tran1.NAME`.
- A device current is read as `@m.PATH.msky130_fd_pr__nfet_01v8[id]`, which ngspice cannot parse when an instance name holds brackets. The comparator's three tail devices are therefore separate instances (Mtail1 to Mtail3), which also keeps one mismatch draw each.

## Kit symbol pins

The kit's pfet symbols have the source at the top pin and the drain at the bottom, the reverse of the nfet symbols. Schematics drawn with the nfet's pin order netlist with drain and source exchanged. The simulation does not change, because the devices are symmetric and nf = 1 gives equal junction areas, but the netlists read wrong. Every leaf places its pfet labels by the pfet's own pin order.

## Poly resistor in the bias

res_xhigh_po stays at 442 k over 0 to 70 C in ngspice, although its model text carries a temperature coefficient of -1.47e-3 /K. res_high_po follows its coefficient (+0.05 %/K) and gives the right thermal noise in .noise. The bias uses res_high_po, 24 strips of 0.35 x 114 um (about 2.7 MOhm at tt), at about six times the length.

## Top-plate droop at ff, 70 C

The droop bench first read 0.256 LSB at ff against the 0.25 LSB limit. With the strobe held off the same bench read 0.118 LSB. We took the larger part for leakage of the off top-plate switch and the rest for the simulator:

- At each strobe the kickback moves both held inputs by 19 to 38 mV and back, and ngspice's default reltol of 1e-3 left about 20 uV of false charge on the floating input each time. Every bench now runs at reltol = 1e-4, which gave 0.146 LSB.
- We blamed the remaining drift on gate-induced drain leakage in the switch's pfet, because it followed the drain voltage and not the channel length. That was wrong. ngspice's default gmin of 1e-12 S sits across every junction of the kit's MOS models, about 1 pA a volt, which is twice the 0.47 pA that the row allows and also follows the node voltage.

Fix: both sign-off configurations set gmin = 1e-15 beside reltol = 1e-4. adc_dc and power still converge there (power now takes 21 minutes at tt instead of 15). The same deck at ff reads 0.146 LSB at the default gmin and 0.026 LSB at 1e-15 on the schematic, with top_ratio unchanged at 0.881. On the drawn and extracted array it reads 0.023 LSB (CI run of 2026-12-25).

The figure that is left is close to the solver's own error. With the deck unchanged, on the schematic at ff, gear integration gave 0.009 LSB at reltol 1e-4 and 0.008 LSB at 1e-5, and trapezoidal integration with a 100 ns step limit gave 0.034 LSB. The row holds with a wide margin whichever figure is right. The signed drifts that the deck printed were not converged, so the model's droop rate could not be fitted to them.

We then ran the deck on the extracted array at ff with the integration settings below (one run each, outside CI, each printing both signed drifts):

| Integration | drift_low_lsb | drift_high_lsb | Run time |
|---|---|---|---|
| trapezoidal, reltol 1e-4 (the deck as it was) | -0.0197 | +0.0230 | 46 s |
| trapezoidal, reltol 1e-4, 200 ns step limit | -0.0302 | +0.0494 | 57 s |
| gear, reltol 1e-4 | -0.0085 | +0.0078 | 42 s |
| gear, reltol 1e-5 | -0.0033 | +0.0070 | 50 s |
| gear, reltol 1e-6 | -0.0001 | +0.0027 | 88 s |
| gear, reltol 1e-5, chgtol 1e-18, vntol 1e-9, abstol 1e-16 | -0.0001 | +0.0008 | 184 s |
| gear, reltol 1e-6, chgtol 1e-18, vntol 1e-9, abstol 1e-16 | -0.0002 | +0.0002 | 359 s |

The real drift over one conversion at ff is below 0.003 LSB, and everything above that was the integration. Fix: the droop deck runs the hold with gear at reltol 1e-6, which leaves under 0.003 LSB of error for twice the run time. The row now reads the leakage and not the solver, 0.0023 LSB at ff in both configurations in the clean-clone CI run that the README records (0.0027 LSB before the pair was shortened), and the model's droop rate is fitted to these drifts. At this size the droop term cannot move a code in the model.

## State ring at gate level in ngspice

With the logic as kit cells (adc_gates), the first power runs read every code as 0. The one-hot ring lost its bit at the first clock edge. The kit cells' inner nodes hold less charge than ngspice's default chgtol, so the step control ignored them and took the clock edge in one step of several ns. Every flip-flop then saw its neighbour's new output as if there were no clock-to-output delay.

Fix, in three parts:

- The power deck sets chgtol = 1e-15 and trtol = 1 (the other decks have no kit cells and keep the defaults). With chgtol alone, or with the gear method, the ring still picked up or lost a bit at a clock breakpoint in the second or third conversion, with no clock edge at the flip-flop. With both options the three codes came out right and the power row was met (127 nW at tt), for 13 to 15 minutes of run time.
- A clock buffer (sky130_fd_sc_hd__clkbuf_2) at the clock pin gives every flip-flop one sharp edge, as a clock tree would.
- The ring corrects itself. Cycle 0 is entered only when cycles 0 to 8 are all idle, so a lost or doubled state bit clears within one conversion.

Under d_cosim a second problem showed. Icarus sets every input to 0 before time zero, so an rst_n held low from the start never made a falling edge and every output stayed unknown. The d_cosim top (syn/sar_logic_cosim.sv) delays rst_n by 1 ns, which gives the reset its edge.

## Weight bench

- `linearize` starts a new plot and dropped the measures taken before it, which voided the run. The weight deck reads its frames with `meas` and clears each name with `unlet` before it is measured again.
- The array's capacitance was first read by integrating the source current over 20 ns edges. Too few time points fell on the edge, so the bits read 3.5 % low and the array's own top capacitance came out negative. The deck now ramps for 10 us and takes the average current.
- With trapezoidal integration and 1 us steps, vref and the bottom plates rang by 10 to 24 uV from step to step without decaying. That put up to 0.04 units into the terminating unit and up to 0.047 LSB into the carry errors, changing from run to run. A 50 ns step limit did not cure it. The weight deck sets `method=gear`, after which the schematic's nine weights come out within 4e-5 units of nominal.

## Capacitor array layout

- Magic's capm.11 rule keeps capm 1.34 um from any met3 that does not lie under it. That rule, and not the capm spacing, sets the row pitch (3.48 um) and the width of each channel.
- The first layout fault run gave a short between bot5 and bot6 instead of a missing unit. Magic's `load` had found the capdac.mag of the run before in the build folder and the script painted over it, so the old via to bit 6's line stayed. The script now saves no .mag and the Makefile removes any old one, so every run starts from an empty cell. LVS then reports 31 units on bot6 and 17 on bot5.
- The first extraction gave carry errors of -0.035 LSB at 63/64 and -0.090 LSB at 127/128 (weights from the extracted coupling to the top plate). The lines next to the two capm edges of a channel coupled to the top plate along their whole length, and those places held bits 1 and 0. The line order now puts vss and bits 8 and 7 at the edges. The first core row also lacked the strap over the gap below it, which every other row has. Straps that started over the south dummies gave -0.005 and -0.083 LSB but added 6.5 fF to the top plate, most of it over the dummies' capm. The straps now start half-way across that gap, which keeps the same carry errors for 0.7 fF. The weights bench then reads -0.005 and -0.082 LSB at tt. What is left comes from the core's edge units, whose neighbours on one side are dummies with their top plates on vss.

## Top-plate parasitic over its 250 fF limit

The top plate may carry 250 fF besides the bottom plates, the comparator's gate included, so that at least 88 % of each step reaches the comparator at ff. The weights bench on the extracted array reads 263 fF at tt and 266 fF at ff. About 216 fF of it lies outside the array, mostly in the comparator's input pair, whose gate area is set by the offset row. Three layouts were measured with the weights bench at ff:

| Layout | c_parasitic_ff at ff | top_ratio at ff |
|---|---|---|
| 0.6 um straps from the first core row | 268.3 fF | 0.882 |
| 0.34 um straps from the first core row | about 264.8 fF (268.3 fF less the 3.5 fF that the extraction lost, bench not run) | not run |
| 0.34 um straps from half-way across the gap below the first core row | 266.3 fF | 0.882 |

The array's own share is now 48 fF, almost all of it the straps' fringe to the substrate, which every column needs. The step share that the budget protects stayed at 0.882 at ff.

An operating point of the comparator at ff, with strobe low and both inputs at vcm, gave 221 fF of gate capacitance (cgg) on one device of the input pair, so nearly all of the load outside the array is the pair's gate. The offset row then read -2.3 / +2.6 mV at 3 sigma against 6 mV, which leaves room for a smaller pair. Fix: the pair's length goes from 5 to 4 um (60 to 48 um2). The weights bench at ff read 221 fF and top_ratio 0.900, comp_offset (30 seeds at tt) -2.6 / +2.9 mV, and comp_resolve at ss 6.0 us with 151 mV across the tail (one run each, outside CI, before the change was taken). The shorter pair also sits deeper in weak inversion, which gives the tail a few more millivolts at ss.

## Comparator noise estimate

The first `.noise` run on the comparator, with strobe low and both plates held on vcm, gave about 960 nV/rtHz at the input. About 96 % of it came from the precharge PMOS (M3 and M4), which carry the pair's current in that state and are off while the latch integrates. With the plates floating instead, the operating point left them at 0.317 V with 20 mV across the tail, which is no state of a conversion.

Fix: the deck keeps track high and strobe low for the operating point and sums only the pair's and the tail's own contributions (ngspice's per-device output noise), referred to the input by the gain at 1 kHz. The switches' noise is left out, because it is the kT/C that the model draws once a conversion. The integration time is taken from a transient in the same deck, from the strobe to where the latch nodes' common-mode fall rate has halved. There the pair's drains reach its tail and the latch starts to regenerate (2.5 us at tt).

## Real-number model in Icarus 13

- A `case` on a `string` inside a task compiled, but every comparison failed at run time with "operand width mismatch". The parameter reader compares names with `==` in an if chain.
- `$isunknown` returned unknown for fully known vectors, so every decision came out unknown. The model tests `^vector === 1'bx` instead.
- A reset held low from time zero as the initial value of rst_n never makes a falling edge, so the asynchronous reset never fires. The model's benches start rst_n unknown and drive it low 1 ns later.

## Planted bias fault after the redraw

The first CI run after the bias schematic was drawn with wires stopped with an error in the fault check, because the patch of the bias start-up fault still changed the label that the old drawing had on the kick device's drain. The drain now reaches vbn by a wire. The patch replaces that wire with a label on vp, which netlists as the same fault (M6's drain on vp), and bias_startup at tt then printed no settling time, as before.

## Comparator offset in a conversion against its bench

Under mismatch at tt, adc_dc moves all eight codes together by 0, +2, 0, -1.6 and -4 codes in seeds 1 to 5 (seed 4 moves five codes by -2 and three by -1). That is about 2.0 mV of sigma at the comparator, while comp_offset's 30 samples gave 0.92 mV, and the design review recorded single-strobe searches on adc_dc's draws that found less than the conversions. We looked for a term that only a conversion adds.

We traced it with one-off decks outside CI, copied from the run deck of `signoff sim signoff/lastbit.toml adc_dc --corner tt --samples 5` and cut to the first conversion after reset. Each reads top - ref 0.5 us before every strobe and the decision after it. A decision with comp high puts the trip point above that strobe's top - ref, and one with comp low puts it below, so the eight decisions bracket the trip point to one top-plate LSB. To hold one block at its nominal draw, its devices used a scratch copy of the kit's wrapper in which the AGAUSS term is multiplied by zero. The call stays, so every later device keeps its draw. We checked that by reading delvto of eight devices in the comparator, the bias and the switches in each run, and only those of the held block changed.

| Held at its nominal draw | Seed 2, input 127.5 LSB | Seed 5, input 16.5 LSB |
|---|---|---|
| nothing | +1.30 to +2.19 mV | -4.00 to -3.11 mV |
| comparator | -0.40 to +0.41 mV | -0.45 to +0.44 mV |
| input pair M1 and M2 only | -0.40 to +0.41 mV | -0.45 to +0.44 mV |
| every comparator device except the pair | +1.30 to +2.19 mV | not run |
| bias | +1.29 to +2.19 mV | not run |
| both top-plate switches | +1.29 to +2.19 mV | -4.00 to -3.11 mV |
| the nine bottom-plate switches | +1.29 to +2.19 mV | -4.00 to -3.11 mV |
| both arrays | +1.30 to +2.19 mV | -4.00 to -3.11 mV |

The whole term is the input pair's threshold mismatch. Every other block moves top - ref before a strobe by a few microvolts.

We then searched the trip point of a single strobe on the same draws, with the logic replaced by ideal sources of its timing (reset, cycle 0, then a strobe 50 us after the bottom plates leave vin), from a fresh operating point at each step, all dac inputs low and vin near 0. Against it stand the pair's threshold difference (delvto of M2, on top, less that of M1, on ref) and the bracket from all 64 decisions of adc_dc's own run, read from its top-plate waveform and its codes.

| Seed | Pair's delvto difference | Single strobe | adc_dc's 64 decisions |
|---|---|---|---|
| 1 | -0.23 mV | -0.28 mV | -0.41 to +0.42 mV |
| 2 | +1.58 mV | +1.61 mV | +1.36 to +2.19 mV |
| 3 | -0.20 mV | -0.15 mV | -0.37 to +0.38 mV |
| 4 | -1.28 mV | -1.34 mV | -1.346 to -1.338 mV (the decisions cross by 8 uV) |
| 5 | -3.23 mV | -3.27 mV | -3.99 to -3.14 mV |

The single strobe lands inside the conversion's bracket in every seed, so a conversion adds nothing to the comparator's offset. The review's single-strobe figures (+0.11 mV for seed 2 and -2.08 mV for seed 5) did not come back on these draws, nor with the schematic array in place of the extracted one (+1.64 and -3.27 mV).

Cause: the two benches compared different devices. The old comp_offset placed two top-plate switches and two arrays ahead of the comparator, adc_dc places the nine bottom-plate switches, both arrays and both top-plate switches, so a seed gave the pair other thresholds in each deck. In seeds 2 and 5 the old deck's pair drew -0.05 and +0.92 mV of difference and read -0.04 and +0.94 mV. Five seeds are also a thin estimate of sigma. The kit's 5.456 mV um for nfet_01v8_lvt over 48 um2 gives 1.11 mV of sigma for the pair's difference, and seed 5 of adc_dc is a draw of 2.9 sigma.

No mend was made. Nothing but the pair's own mismatch shows in a conversion, and the offset row holds it. A larger pair would lower it, but its gate is already most of the top plate's 250 fF budget.

Fix in the bench: comp_offset places adc_analog before any other device and drives its pins, so it draws what adc_dc draws. At seeds 2 and 5 its pair and bias devices read exactly the delvto values of adc_dc's. Each step of its search runs cycles 0 and 1 of a conversion at the logic's timing, with 3 ns edges through 100 ohm: track high for 50 us, the bottom plates on vin for 100 us, the MSB trial, and the strobe 50 us later. The input is set near mid-scale, so the comparator sees the top plate, bottom-plate pattern and common mode of a real MSB decision. Eleven steps cover +/-13 mV of input, and the trip point is the mean of the top - ref values of the last step that read comp high and the last that read comp low. A search that never reads both prints no value, which a copy with 20 mV added to ref's sampled level showed. One sample takes 15 s on one thread, and the 30 samples took 9 minutes of CPU.

| Seed | comp_offset | In top-plate LSB (0.8965 mV at top_ratio 0.918) | adc_dc's mean code shift |
|---|---|---|---|
| 1 | -0.28 mV | -0.31 | 0 |
| 2 | +1.60 mV | +1.79 | +2 |
| 3 | -0.16 mV | -0.18 | 0 |
| 4 | -1.34 mV | -1.49 | -1.6 |
| 5 | -3.27 mV | -3.65 | -4 |

The bench and adc_dc agree within 0.35 LSB in every seed. `signoff sim signoff/lastbit.toml comp_offset --corner tt --samples 30` gives a mean of -0.08 mV and a sigma of 1.18 mV, so -3.61 and +3.45 mV at 3 sigma (schematic comparator and switches, extracted arrays).

## Model residues against the transistors

model_match converts 14 inputs on transistors and in the model: the eight code centres and a quarter LSB either side of the 63/64, 127/128 and 191/192 carries. It reads top - ref 2 us before each of the 112 strobes in both, with the model's comparator noise and kT/C off, and prints the largest difference in top-plate LSB. The transistor deck is adc_dc's own, with its input staircase carried on to 14 levels, so the sources, clock, reset, loads and options stay those of adc_dc. The transistors' own top-plate LSB comes from the slope of the first strobe's residue against the input. The transistor figures in this note and the next four come from the extracted array with the other blocks as schematics.

The first comparison over every strobe read 0.26 LSB at tt. The difference grows with the residue, and the transistors always sit closer to ref than the model: about 0.55 % of top - ref up to 40 LSB, falling to 0.1 % at the 112 LSB of the first trial. We take this for the comparator's input capacitance, which depends on the pair's differential input and so makes the top plate's parasitic largest near balance. The capacitance itself was not measured against the input. The model holds one parasitic, which the weights bench takes as the secant over the two MSB steps of about 115 mV each. A charge error in proportion to top - ref changes no sign, so it moves no code.

What the transistors leave on their own was measured on the same deck (tt, one run each, outside CI, compared strobe by strobe with the trapezoidal run at reltol 1e-4):

| Integration | Largest change of a residue |
|---|---|
| gear, reltol 1e-4 | 0.0034 LSB (3.0 uV) |
| trapezoidal, reltol 1e-5 | 0.0041 LSB (3.7 uV) |

The kickback left on the top plate (3.4 uV, 0.004 LSB) and the switch injection (under 0.004 LSB) are of the same size. The trapezoidal error of up to 0.16 mV over eight steps, which the design review estimated, did not appear at this deck's 1 us step.

Fix: the row judges the strobes where the transistors' top - ref lies within 8 LSB of ref, which every conversion reaches by its fifth strobe. A weight, charge or droop error shows there in full, and the parasitic's scale error stays under 0.05 LSB. The figure over every strobe is still printed (residue_diff_all_lsb), and so is the figure on the strobes before the first decision that differs (residue_diff_same_trials_lsb), which separates the array and its charge from the comparator's trip point. model_agreement still reads the code difference on the eight code centres (code_diff_lsb), and the six carry inputs are printed beside it (code_diff_carries_lsb). At tt the row reads 0.048 LSB (`signoff sim signoff/lastbit.toml model_match --corner tt`), and its bound is 0.1 LSB. To see what the bound catches, we changed one line of the model.params that this run characterised, converted the 14 inputs again with `convert()` of `model/convert.py` (residues on), and compared the result with the same run's transistor residues through `largest_difference()` of `model/residues.py` (outside CI, one conversion set a case):

| Model parameters | Every strobe | Within 8 LSB | Codes moved |
|---|---|---|---|
| as characterised | 0.260 LSB | 0.048 LSB | none |
| MSB weight +0.2 unit | 0.338 LSB | 0.142 LSB | none |
| MSB weight -0.2 unit | 0.356 LSB | 0.104 LSB | none |
| bit 7 weight +0.2 unit | 0.365 LSB | 0.191 LSB | none |
| MSB weight +0.45 unit | 0.468 LSB | 0.259 LSB | none |
| MSB weight -0.45 unit | 127.9 LSB | 15.7 LSB | 127.75 LSB input, by one code |
| top-plate parasitic of the array alone (48 fF) | 7.90 LSB | 0.583 LSB | none |

Every case with codes unmoved passes model_agreement, and every case fails the residue row.

The planted characterisation fault takes the array's own top-plate capacitance (48 fF) for the whole parasitic, so the comparator's gate and the switch drop out of the model's denominator and every residue of the model grows by about 7 %. With the patch applied to a copy, model_match at tt read residue_diff_lsb = 0.584 and code_diff_lsb = 0, with all 14 codes equal on both sides.

The comparison sits in model_match, which converts the 14 inputs at every corner, because the transistors then run once a corner for both the codes and the residues. That took model_match at tt from about 3 to 4.1 minutes. The residue row is judged at tt only.

## Droop holds on one array

The droop deck held vin = 0 and vin = 250 mV on two adc_analog instances. A seed draws in instance order, so the second instance drew other values than a conversion does, and the fitted droop rate mixed two arrays and two switches. The deck now runs both holds on one adc_analog, placed first, in two frames of 1.3 ms, the second with vin = vref. It prints its hold time (hold_us), which the characterisation reads for the droop rate. Strobes are limited to eleven a frame, so none falls in the next frame's sampling.

At nominal the two versions agree: tt gave -0.0023 / +0.0013 LSB in both, and ff at 1.1 V gave 0.1130 LSB against 0.1121 LSB with two instances. One run takes about a minute at ff.

## Droop at low supply

The droop row was judged only at the ff corner's 1.3 V. The off top-plate switch's pfet has the least reverse gate bias at the lowest supply, so its leakage and the droop peak at ff, 1.1 V, 70 C. The deck on the extracted array gives (`signoff sim signoff/lastbit.toml droop --corner ff --at vdd=1.1`, and `--at vdd=1.2,1.3`):

| Supply at ff, 70 C | droop_lsb | drift_low_lsb (vin = 0) | drift_high_lsb (vin = 250 mV) |
|---|---|---|---|
| 1.1 V | 0.113 | -0.113 | +0.005 |
| 1.2 V | 0.0067 | -0.0067 | +0.0017 |
| 1.3 V | 0.0030 | -0.0030 | +0.0014 |

A row of our own holds ff at 1.1 V to the specification's 0.25 LSB. At 1.1 V both drifts move top - ref towards zero, but the one at vin = 0 is twenty times the other, which a droop rate through zero cannot follow. The fitted rate gives about 0.06 LSB at each end. The model keeps that fit, because at the sign-off corners the drifts are at the solver's error and move no code. The switch was later resized for droop under mismatch (see that note), which took the 1.1 V figure to 0.0065 LSB.

## Comparator noise through adc_analog

comp_noise measured a comparator of its own between two tpswitch and capdac pairs, so under a seed it drew other devices than the comparator of a conversion. The deck now places adc_analog first and measures its comparator. The plates are reached only through the pins, so the ac input drives vin with sample and track high, and the pair's output noise is referred to the input by the gain from the plates' own top - ref to the pair's drains in an ac run at 1 kHz. The overdrive of the two check decisions comes from sampling vin = +/-0.49 mV and dropping the bottom plates to vss, which leaves about 0.45 mV at the comparator. At tt the estimate is 86.27 uV against 86.23 uV before, with an integration time of 2.54 us in both.

Under mismatch seed 2 this deck first stopped the characterisation. It checked that frame 1 decided high and frame 2 low, and the offset of that seed's pair is larger than the 0.45 mV of overdrive, so both frames decided alike. The deck now checks only that each strobe splits the latch nodes by more than half the supply. At seed 2 it then gave 76.7 uV with an integration time of 3.04 us (one run by hand on the characterisation's own deck).

## Model against transistors under mismatch

Two rows of our own, model_residue_mismatch and model_agreement_mismatch, judge model_match at tt on mismatch seeds 1 to 3 in CI, and `make model-mismatch` runs more seeds outside CI (MISMATCH_SAMPLES sets the count, 5 by default). Each sample characterises the model under its own seed. The weights, comp_offset, droop and comp_noise decks all place adc_analog first, so they draw the same devices as the conversions.

The first run of the target, with the old comp_offset (its own switches and arrays ahead of its comparator), failed in every seed. On the strobes before the first decision that differed the residues agreed within 0.05 LSB, and every failure came from the model's trip point, an independent draw of the pair. With comp_offset on adc_analog the same target passes in every seed. Seeds 1 to 5 at tt (`make model-mismatch MISMATCH_SAMPLES=5 MISMATCH_JOBS=5`, extracted array, about 5 minutes a sample):

| Seed | top_ratio, weights | top_ratio, conversions | Model's trip point (comp_offset) | Trip point from the conversions' decisions | residue_diff_lsb | Codes, transistors against the noiseless model |
|---|---|---|---|---|---|---|
| none | 0.917633 | 0.915319 | +0.004 mV | -0.21 to +0.19 mV | 0.048 | equal at all 14 inputs |
| 1 | 0.918069 | 0.915752 | -0.277 mV | -0.41 to -0.25 mV | 0.050 | equal |
| 2 | 0.917314 | 0.915005 | +1.601 mV | +1.57 to +1.96 mV | 0.041 | equal |
| 3 | 0.916219 | 0.913920 | -0.158 mV | -0.20 to +0.16 mV | 0.050 | equal |
| 4 | 0.916561 | 0.914257 | -1.335 mV | -1.34 mV (decisions overlap by 7 uV) | 0.041 | one code apart at 50.5 LSB |
| 5 | 0.918480 | 0.916162 | -3.275 mV | -3.32 to -3.14 mV | 0.049 | equal |

The draws are aligned. In every seed top_ratio moves from its nominal value by the same amount in the characterisation and in the conversions, within 1.5e-5, while the two differ by a constant 0.0023, the parasitic's secant against the slope over the 14 inputs. The droop deck takes its top_ratio as the weights deck does, from the two MSB steps, and the two read the same to 2e-6 (seed 1: 0.918067 and 0.918069, seed 2: 0.917313 and 0.917314), so the two characterisation decks see one array. model_residue_mismatch read 0.041 to 0.050 LSB against its 0.1 LSB bound, and model_agreement_mismatch 0 or 1 code, with noise on in the model (the noisy model moved one code in seeds 4 and 5). In seed 4 the trip point sits within 7 uV of a decision's top - ref, which is why the noiseless model and the transistors part at one input there.

## Run time of adc_dc

Design review finding 28 recorded about 4.3 minutes an adc_dc run in the CI run of release 0.3. We timed the deck through `signoff sim signoff/lastbit.toml adc_dc --corner tt --samples 5 -j 1`, then `--corner ss,ff`, one run at a time while other simulations shared the machine. Each run took 80 to 96 s at tt, ss and ff and under seeds 1 to 5 at tt, and 96 to 134 s under the ss and ff seeds, when the machine was busier. The processor time of each run equals its wall time, and mismatch samples are no slower than the nominal run. ngspice runs on one thread (the d_cosim thread stays idle), and the other tools of a signoff run take one thread each (OpenROAD reports one thread, KLayout DRC runs with threads=1). We could not reproduce the 4.3 minutes, and no run folder of that CI run is left to read.

ngspice's own account of one tt run (`rusage all` added to signoff's deck) shows where the time goes:

| Item | Value |
|---|---|
| Circuit equations | 1443 |
| Accepted and rejected steps | 28285 and 6574 |
| Newton iterations | 109880 |
| Device evaluation, factoring, solving | 61 s, 15.7 s, 4.8 s of 92 s |

The `tran 1u 8.26m` line gives no step limit, so ngspice takes the 1 us print step as the limit, and the steps through the quiet part of each half-cycle are capped there.

We tried a 10 us step limit with the print step unchanged. Accepted steps fell to 22303 and iterations by a tenth. The steps left are mostly at the clock and bridge edges, where 9120 are shorter than 1 ns. 17 of the 18 runs printed the same codes, with top_last_mv within 1.8 uV. Under seed 4 at tt the input at 205.5 LSB came out 203 instead of 204, so error_lsb read 0.75 instead of 0.625 LSB. Before that conversion's bit-2 strobe, top - ref was -1.3380 mV in one run and -1.3379 mV in the other, and the comparator decided differently. Its trip point lies between the two, far inside the solver's error, so either code is as good as the other.

Fix: the deck keeps the 1 us limit and selects KLU, which factors and solves this matrix in three quarters of the default solver's time (15.2 s against 20.5 s in one tt run each), about 5 s of a run. All 18 runs (`signoff sim signoff/lastbit.toml adc_dc --corner tt,ss,ff --samples 5 -j 1`) printed the same codes and error_lsb as before, top_last_mv within 0.014 uV, and the waveform file that the datasheet plots within 2 uV. Note that the seed 4 code will move again with any change that touches the integration.

ngspice 45 sets no breakpoint at the end of a PULSE source's first edge in about one period in eight (72 of 82 rising edges were resolved in a deck that holds the bench clock alone). At such an edge the step after the edge's start runs 0.1 of the step limit across it, so the RTL sees that rising edge up to 0.1 us late. What the edge starts (bottom plates, track, the end of strobe) moves with it, and 49 us of the half-cycle remain.

## Run time of the power bench

The power deck (logic as kit cells) took 17.4 minutes at tt through `signoff sim signoff/lastbit.toml power --corner tt -j 1`, for 126.37 nW with a tail of 75.02 nA. A run of the first 0.46 ms of signoff's deck with `rusage all` showed 7444 circuit equations, about 9 ms a Newton iteration, and 62 % of the time in device evaluation and 25 % in factoring. Nearly half of the accepted steps fall within 2 us after a rising clock edge, where the flip-flops switch over about 5 ns in steps of 10 to 20 ps.

The record cannot be shorter. It holds the 250 us reset, one conversion for the bias and the arrays to settle, and the two conversions whose energy is integrated, and the guard reads all three codes. Each change below was run once at tt over the whole record, on a machine shared with other simulations. The first two rows are `signoff sim` runs of the deck before and after, the others ran by hand on signoff's deck:

| Change to the deck | Codes (85, 170, 42) | Tail | power_nw | Run time |
|---|---|---|---|---|
| none (chgtol 1e-15, trtol 1, 1 us step limit, default solver) | right | 75.02 nA | 126.3715 | 17.4 min |
| KLU | right | 75.02 nA | 126.3711 | 13.1 min |
| KLU, 10 us step limit | 63, 170, 170 | 74.85 nA | none | 12.7 min |
| KLU, 10 us step limit, reltol 1e-3 | 0, 0, 0 | 75.98 nA | none | 5.6 min |
| KLU, default chgtol and trtol, clock as a PWL with every corner written out | 1, 31, 1 | 75.42 nA | none | 6.1 min |
| KLU, chgtol 1e-15, default trtol, the same PWL clock | 85, 143, 42 | 74.90 nA | none | 9.6 min |

The PWL clock was tried because ngspice misses some of the PULSE clock's edge breakpoints (see the adc_dc note). With every edge resolved the kit cells still need both tolerances, so resolving the edges alone does not keep the ring right.

Fix: the deck selects KLU, which factors the 7444 equations in a third of the default solver's time, and keeps its tolerances and the 1 us step limit. The run is a quarter shorter, and power_nw moved by 0.0004 nW.

## Droop under mismatch

At ff, 1.1 V, 70 C the droop was met at the nominal draw (0.113 LSB) but not under mismatch. Seeds 1 to 12 read 0.062 to 0.377 LSB, and the drift followed the threshold draw of the off switch's pfet (M2 of tpswitch, pfet_01v8_lvt 0.42/0.35 um, about 28 mV of sigma), one e-fold for each 42.5 mV. About one part in eight would fail the specification's 0.25 LSB, and a 3-sigma draw reaches about 0.8 LSB. Drawing cannot change that, so the switch was resized before it was drawn.

The lvt pfet's threshold rolls off steeply below L = 0.5 um. At L = 0.5 the nominal droop falls 25 times, far more than the length alone gives, and the larger area cuts the threshold sigma to about 24 mV. The same roll-off also set M2's share of the conduction while track is high, so a longer M2 slows the top plate's settling at ss, 1.1 V, 0 C. The droop deck reads that settling as high_before, the top - ref left after track from the 0.22 V step that sampling vin = vref puts on the top plate. Its ss run is the ADC's cycle 0 at the slowest corner.

Each size was run with `signoff sim` through a scratch configuration that includes `signoff/lastbit.toml` and adds sampled rows on droop_lsb at ff, 1.1 V and on high_before at ss (seeds 1 to 12, schematic switch, extracted array). It was not committed.

| M1 (nfet_01v8_lvt) | M2 (pfet_01v8_lvt) | Droop at ff, 1.1 V, nominal | Droop, mean + 3 sigma of 12 seeds | Settling error at ss, nominal | Settling error at ss, worst of 12 seeds |
|---|---|---|---|---|---|
| 0.42/0.35 | 0.42/0.35 | 0.113 LSB | 0.062 to 0.377 LSB, sigma 0.083 LSB (the review's run) | 0.45 uV | not run |
| 0.42/0.35 | 0.42/1 | 0.0024 LSB | 0.0035 LSB | 574 uV | not run |
| 0.42/0.35 | 0.42/0.5 | 0.0046 LSB | 0.0094 LSB | 17.5 uV | 138 uV |
| 0.84/0.35 | 0.42/1 | 0.0022 LSB | not run | 43 uV | not run |
| 0.42/0.35 | 0.84/1 | 0.0026 LSB | not run | 46 uV | not run |
| 0.84/0.35 | 0.42/0.5 | 0.0046 LSB | 0.0093 LSB | under 12 uV | 12 uV |

Fix: M2 is 0.42/0.5 um and M1 is 0.84/0.35 um. M1 now carries the settling, so the worst seed leaves 12 uV (0.013 LSB) of a full-scale step after track, and the droop under mismatch is 0.009 LSB against the 0.25 LSB limit. The drift at vin = 250 mV, which M1 sets, stays under 0.002 LSB. The charge that the two switches inject is matched between the top and reference plates, and low_before, the same residue with no step, read -0.9 to +27 uV over the 12 seeds at ss. The locked row of the switch's own configuration judges the droop on the extracted switch under 30 samples at 3 sigma.

## Comparator layout

The comparator is drawn by `layout/comparator.tcl`, 48 x 27 um (1296 um2), mirrored about the vertical axis through the input pair's centroid. The M1 side (d1, s1, x1, y1, outb) lies to the left and the M2 side to the right. From the bottom up:

- A p-tap ring along the bottom and both sides, with vbn leaving on met2 at the bottom edge.
- The three tail devices in one row, each its own instance, their gates joined by a met2 line on vbn.
- The tail track t on met2, then the two input lines on met1. As first drawn, inp left on the left and inn on the right, each 43.3 um long and crossing the whole row. The lines now change places at the axis (section "Comparator input lines and out pin").
- The pair row: ten fingers of nfet_01v8_lvt (W = 3 um, L = 4 um) on one diffusion, ordered D A A B B B B A A D. Drain strips are shared by two fingers of one device, so d1 takes strips 2 and 8 and d2 strips 4 and 6 (counting the dummies' outer strips as 0 and 10), and the tail takes the rest. Both devices have their centroid on the axis. The script prints the strip nets and each device's centroid and drain strip count.
- The drain tracks d1 and d2 on met2 between two vss shields, the upper one over a p-tap line.
- The latch nfets (M7, M8), the transfer gates, and the buffer and NOR nfets, then a channel of met2 tracks (out, outb, vss, x1, x2, vss, strobe from the bottom), then the pfets in one n-well under an n-tap ring. Each nfet shares its gate line with the pfet above it through the channel.

Each net of a mirrored pair is drawn as the mirror image of the other. Where a pair crosses the axis (x1 and x2, out and outb), the two nets take adjacent tracks of equal length, so each sees the other on one side and the same kind of neighbour on the other. d1 and d2 both rise from the lower drain track, so each crosses the other's track once. Extracted with `signoff extract signoff/comparator.toml comparator`:

| Net | Capacitance | Net | Capacitance |
|---|---|---|---|
| d1 | 8.852 fF | d2 | 8.872 fF |
| x1 | 12.641 fF | x2 | 12.641 fF |
| s1 | 1.139 fF | s2 | 1.139 fF |
| inp | 14.95 fF | inn | 13.68 fF |

At the measured 0.45 mV a femtofarad on d1 alone, the 0.02 fF between d1 and d2 is worth about 0.01 mV. Of inn's 13.68 fF, 3.87 fF is to inp. The weights bench at ff on the extracted comparator and array reads c_parasitic_ff = 236.7 fF (top_ratio 0.894) against 218.9 fF with the schematic comparator, inside the 250 fF limit (one run each at ff, the first through a scratch configuration that includes `signoff/lastbit.toml` and gives the comparator its layout).

The schematic's pair devices now carry nf=4, so the kit's area formulas give each drain the two inner strips that are drawn (1.74 um2) instead of 3.48 um2 for nf=1. The estimated wire loads Cw1 to Cw9 are gone.

What failed first:

- LVS refused the first layout, whose dummies had their gates on vss and both sides on t: signoff drops a dummy only when its gate, source and drain are on one net, and it counted three lvt devices against two. The dummy gates now join their outer strip, so each dummy is on t with all three terminals and LVS drops it. The extracted netlist keeps the two dummies as t-t-t devices, so their gate capacitance loads t, a common-mode node.
- DRC then failed LU.2 only: the latch nfets and transfer gates lay more than 15 um from a p-tap. A p-tap line under the upper vss shield, between the pair and the latch, brings every nfet within about 5.5 um of a tap.
- In the first extraction inn had the lower input line, 0.21 um from inp, and read 15.3 fF against inp's 14.3 fF, with 5.1 fF between the two. inn now takes the line nearer the pair and the lines are 0.51 um apart, which gives 13.7 fF on inn and 3.9 fF between them.

Sign-off with `signoff run signoff/comparator.toml -j 2` (SIGNOFF PASS in 24 s): DRC clean, LVS matches 27 devices and 7 ports, wiring_fF = 137.3 fF, and the planted pair-order fault is caught. The schematic column comes from `signoff sim signoff/comparator.toml comp_resolve --corner tt,ss,ff --schematic`:

| Corner | t_resolve_us, extracted | t_resolve_us, schematic | swing_wrong, extracted |
|---|---|---|---|
| tt | 4.83 | 4.27 | 0 |
| ss | 6.52 | 5.81 | 0 |
| ff | 3.42 | 3.02 | 0 |

The schematic with the old wire loads and nf=1 read 4.55 us at tt. The extracted comparator decides about 13 % slower than the schematic, well inside the 40 us row.

The planted fault `comparator_pair_order` orders the fingers A B B A A B B A. The centroids stay on the axis and LVS still matches, but d1 then takes both row ends and the middle strip, and the end dummies, which join the strip beside them, sit wholly on d1. The extraction gives d1 17.95 fF of wiring against 12.36 fF on d2, on top of d1's larger junction and the dummies' gates. Both decisions at +/-0.49 mV then fall on the same side at tt, ss and ff, so comp_resolve prints no t_resolve_us and comparator_resolve fails.

## Bias layout

The bias is drawn by `layout/bias.tcl` from the kit's own generators (nfet_01v8, pfet_01v8_lvt, pfet_01v8, res_high_po_0p35, cap_mim_m3_1) with the wiring painted by the script. The cell is 119.9 x 34.6 um, and most of it is the resistor array.

- NMOS row, west to east: dummy, four M2, M1, four M2, dummy. Every device is one 2/4 finger of the same generated cell in its own p-tap ring, and neighbours share the ring side between them. All face the same way, source west and drain east, with the gate contact on top. The nine active gates share one met1 line, which is vbn, and M1's drain rises onto it. M2's drains and sources drop on met1 to the vp and vr lines (met2) under the row. The dummies have every terminal on the ring.
- PMOS row above it: dummy, the mirror, M5, dummy, then M6. The mirror is one generated device of six 0.5/4 fingers on one diffusion, ordered D M4 M3 M3 M4 D and centred over M1. M3's drain (vbn) is the middle strip, M4's drain (vp) takes the two strips beside the dummies, and vdd takes the two strips between. Both devices share the row's centre as their centroid, and every active finger has a gate on either side. The dummies have their gates and both strips on vp, so LVS drops them. M5 (1/4) on one side and a dummy cell of the same size on the other flank the mirror alike. Sources drop onto the n-tap rings, and a met1 rail over the ring tops carries vdd.
- Between the rows run the start line and the vbn line, both on met2. vbn is one met2 track from the pin at the west edge to M6's drain, and M3's drain comes straight down on met1 across it onto the NMOS gate line. vp leaves M4's west drain strip on met2 for the line under the NMOS row.
- R1 is one generated array of 26 strips (L = 114 um), turned so that the strips run east to west under the rows. Strips 1 to 24 are joined at alternate ends by met1, from vr at the west end of strip 1 to vss at the west end of strip 24. Strips 0 and 25 are dummies tied to the ring.
- C1 sits east of the rows, over the resistor array's ring. Its top plate (start) is reached on met4 from a met3 pad 1.34 um from the capm, as capm.11 asks of unrelated met3, and its bottom plate reaches the resistor ring through a met3 tab.

| Port | Layer | Place |
|---|---|---|
| vbn | met2 | west edge, on the vbn line |
| vdd | met1 | rail over the PMOS ring tops |
| vss | met1 | tie from the east NMOS dummy to the resistor ring |

The ratio M2:M1 rests on nine identical single fingers of one cell in one row, all facing the same way, with M1 at the centroid of M2's eight copies. The extraction gives every one of them 0.58 um2 of drain and source, as in the schematic.

M3 and M4 are nf=2 in the schematic, with W = 1 um in all. M3's drain is one middle strip of 0.145 um2, as the kit's nf=2 areas give. M4's drain is two strips, 0.29 um2, which are the kit's nf=2 source areas, so M4 takes the source formulas for its drain and the reverse. In the extraction Magic splits each strip between the two fingers on it, so M3 keeps its 0.145 um2 and M4 reads half of its own, the dummies beside it holding the other half. Apart from this the schematic only lost its wire loads Cw1 to Cw4.

The 0.5 um fingers fall in the kit's 0.42 to 0.55 um bin of the lvt pfet model, where the 1 um fingers used the bin above, and the bias current moved with them. In the schematic tail_na fell from 99.68 nA to 98.00 nA at ff and by under 0.5 % at tt and ss. A scratch copy of the schematic netlist with nf=1 and the new junction areas gives 99.68 nA at ff again, so the change comes from the finger width alone.

DRC and LVS passed on the first run, for the single-finger mirror and for the interleaved one. What failed first was the planted fault's own comment. With M6's drain on vp in the schematic and the layout, the extracted bias does not start at tt or ss, but at ff, 70 C leakage starts it and it settles 0.63 ms after the ramp starts, so the row holds there (`signoff sim signoff/bias.toml bias_startup --corner ff` on a patched copy). The fault is caught at tt and ss, and the patch's header says so. The interleave moved M6 8.6 um east, past the east end of the vp line. The old patch still applied, but its met3 drop would have landed on no vp metal, so it now ends in a met2 stub back to the line. The patched copy passes DRC and LVS and again settles in 0.63 ms at ff.

Figures from `signoff run signoff/bias.toml -j 2` (extracted) and `signoff sim signoff/bias.toml bias_startup --corner tt,ss,ff --schematic -j 2` (the schematic without its wire loads), with the extracted single-finger mirror for comparison:

| Corner | t_settle_ms, single fingers | t_settle_ms, interleaved | t_settle_ms, schematic | tail_na, single fingers | tail_na, interleaved | tail_na, schematic |
|---|---|---|---|---|---|---|
| tt | 0.0780 | 0.0767 | 0.0746 | 75.00 | 74.66 | 74.66 |
| ss | 0.0917 | 0.0907 | 0.0888 | 59.59 | 59.41 | 59.48 |
| ff | 0.0733 | 0.0697 | 0.0679 | 99.68 | 98.10 | 98.00 |

The extraction holds 103.2 fF of wiring (pex wiring_fF), against 89.5 fF with single fingers. Per net that is 24.6 fF on vbn, 28.1 fF on vp, 14.9 fF on vr and 13.8 fF on start. vp grew by 8 fF with its longer gate line over the six fingers. The drawn wiring slows settling by 2 to 3 % against the schematic, and the extracted and schematic currents agree within 0.2 %.

## Switch layouts

Both switches are drawn by `layout/bpswitch.tcl` and `layout/tpswitch.tcl` in the same way. Every device comes from Magic's sky130 generator in its own guard ring, with the pfets in one row under the vdd rail and the nfets in one row over the vss rail. Abutting devices share a ring strip, which is their substrate or well tie. A channel between the rows holds one met3 track for each gate net, and strips and gate contacts reach the tracks on met2. Sources tie to their rings on local interconnect or run to the rail on met1.

bpswitch (20.71 x 10.97 um) has eleven columns, each a pfet over an nfet:

- The three pass gates at the west edge (M2/M1 to vin, M4/M3 to vref, M6/M5 to vss). Their gate contacts face the rails, so the two strips of each pass gate join straight across the channel on met1, and each gate reaches its track on met2 over its own device.
- bot takes the pass gates' west strips and runs on met2 to the west edge. The nfet gates' tracks (sample, sel_ref, sel_gnd) lie below it and the pfet gates' tracks (sample_b, sel_ref_b, sel_gnd_b) above it, so the two gate lines of a column never meet and bot crosses no gate line.
- The decode to the east: the inverters for sample and bit, then the NOR gate for sel_ref and its inverter, then the NOR gate for sel_gnd and its inverter. The gates of a column join on met1 across the channel. The series strips of each NOR gate's pfets and the shared output strips of its nfets join on met1 over the shared ring.

| Pin | Layer | Place |
|---|---|---|
| bot | met2 | west edge, in the channel |
| vin, vref | met1 | east strips of the first two pass gates, in the channel |
| sample, bit | met3 | east edge, on their tracks |
| vdd, vss | met1 | top and bottom rails |

tpswitch (5.23 x 7.75 um at M1 0.84/0.35 and M2 0.42/0.5) has the inverter M3/M4 to the west and the pass gate M2/M1 to the east. Both pass-gate devices start at the same x, so their first strips line up whatever their lengths, and top joins through the channel on one straight met1 line of 5 um. The other strips (vcm) meet on met2 bars. For any nf, even strips carry top and odd strips vcm, and a met1 bar joins the fingers' gate contacts, which the generator leaves apart. The pass gate's gates leave east on met1 and reach their tracks on met2 beyond both devices. No device other than M1 and M2 touches top. W, L and nf of every device stand at the head of the script, so a resize changes those lines and the schematic only. The merge of the resized switch (M1 from 0.42/0.35 to 0.84/0.35, M2 from 0.42/0.35 to 0.42/0.5) changed just those two lines. The script was also built through DRC and LVS at nf = 2, 3 and 4 on scratch copies of the schematic, which were not committed. The pins are top (met1, in the channel), vcm (met2, in the channel), track (met3, west edge), and vdd and vss (met1 rails).

Both schematics lose their estimated wire loads (Cw0 to Cw5 in bpswitch, Cwtop and Cwtrack in tpswitch).

What failed first:

- `magic::gencell` places its device with `getcell`, which will not place a cell on an exact copy of itself. The second of two equal devices made at the same spot was never placed, and the script stopped. Each device is now made at a spot of its own and then moved into its row.
- `move by` with micron units did not parse its first coordinate (Magic 8.3.629), so devices did not move in x. The scripts move by direction (`move e 1.5um`).
- The first DRC of bpswitch failed licon.2 in both decks at 12 places. Where devices of different heights share a ring strip, each had drawn its own row of tap contacts along it, spaced by its own height. Every device but the westmost in its row now draws no contacts on its west ring strip.
- In a trial at W = 2 um and nf = 4, LVS read M2 as W = 1.68 um. Tcl's `expr {$w / $nf}` divided integers, and the generator raised the resulting finger width of 0 to its minimum of 0.42 um. The script now divides in floating point.
- Before the resize, the extracted switch at the old sizes (both 0.42/0.35) failed the droop row at 0.275 LSB (mean + 3 sigma of 30 samples at ff, 1.1 V, 70 C, against 0.25 LSB), as the droop under mismatch note expects.

Extracted figures, from `signoff run signoff/bpswitch.toml -j 2` and `signoff run signoff/tpswitch.toml -j 2` (both SIGNOFF PASS, in 67 s and 9 min 58 s), with net capacitances summed from `build/extracted/CELL.spice`:

| Figure | bpswitch | tpswitch |
|---|---|---|
| DRC (KLayout and Magic) | no violation | no violation |
| LVS | 22 devices and 7 ports match | 4 devices and 5 ports match |
| Area | 227.1 um2 | 40.5 um2 |
| wiring_fF | 50.06 fF | 8.26 fF |
| Driven or held node | bot 6.79 fF (5 fF was estimated) | top 0.98 fF (5 fF was estimated) |
| Locked row | dc_codes_typical 0 codes at tt | top_plate_droop 0.0061 LSB (mean + 3 sigma of 30 samples at ff, 1.1 V) |

The 30 droop samples read 0.0013 to 0.0051 LSB, with a mean of 0.0030 LSB and a sigma of 0.0010 LSB. `signoff sim signoff/tpswitch.toml droop --corner ff --at vdd=1.1 --samples 0` reads 0.00312 LSB at the nominal draw on the extracted switch and 0.00311 LSB with `--schematic`. adc_dc at tt returns all eight codes on the extracted bpswitch, with top_last_mv at -0.4523 mV against -0.4529 mV on the schematic (`signoff sim signoff/bpswitch.toml adc_dc --corner tt`, with and without `--schematic`).

## Rows with every leaf drawn

With all five leaves extracted in lastbit, the CI run on 940c82a gave the figures below against the release before (CI run on 043b972, extracted array with the other leaves as schematics with estimated wire loads). The droop at 1.1 V moved with the resized switch, as the droop note shows. The rest moved as follows.

| Row | Before | Every leaf drawn | Cause |
|---|---|---|---|
| comparator_resolve, ss / tt / ff | 6.0 / 4.6 / 3.3 us | 6.53 / 4.85 / 3.47 us | The drawn latch and drain nodes carry more than the 5 fF each that was estimated, so the extracted comparator decides about 13 % slower than its schematic (comparator layout note) |
| top_plate_parasitic, ff | 221 fF | 232.7 fF | inn's drawn line adds 13.7 fF and the switch's wider M1 a little junction, while the top node of the drawn switch holds 1.0 fF of wiring where 5 fF was estimated |
| Trip point at the nominal draw, tt (model's offset_v) | +4.1 uV | +51.1 uV | The drawn comparator. comp_offset at tt reads +51.1 uV on the extracted leaves and +6.9 uV with `--schematic` (one run each after the CI run). The two inputs' lines differ by 1.3 fF and the drains by 0.02 fF, and we did not trace the term further. It is 0.06 LSB |
| Comparator noise estimate, tt / ss / ff | 86 / 80 / 98 uV | 95 / 89 / 107 uV | The schematic comparator that the estimate uses lost its estimated wire loads and has the pair at nf = 4. Its latch nodes are lighter, so the integration time after the strobe fell from 2.5 to 2.2 us at tt and less noise is averaged out. The drawn comparator's nodes are heavier than the schematic's, so the estimate errs high |
| comparator_offset at 3 sigma, 30 seeds | -3.61 / +3.45 mV (sigma 1.18 mV) | -3.15 / +3.20 mV (sigma 1.06 mV) | New draws. A seed draws in device order, and the extracted comparator lists its devices in another order than the schematic, so each seed draws other thresholds for the pair |
| dc_error_mismatch, worst | 0.625 LSB (tt, seed 4) | 0.875 LSB (ss, seed 3) | New draws as above. Seed 3 at ss puts the trip point about one code up, and the input at code 16.5 then sits close enough to a transition that its code did not move with the others |
| model_agreement_mismatch, seeds 1 to 3 | 0 or 1 code | 1 code in every seed | With the new draws each seed's offset puts one code centre within a few tenths of an LSB of a transition, where the noise the model draws moves the code. The noiseless model and the transistors agree at all 14 inputs in every seed, and the residue row holds at 0.036 to 0.047 LSB |
| power | 126.4 nW | 126.8 nW | The drawn leaves load every node, and the drawn bias carries 0.5 % less current (a tail of 74.66 nA against 75.02 nA at tt). We did not split the 0.4 nW (0.3 %) among them |

The other rows (droop at 1.3 V, bias start-up, DNL, INL, the residues at nominal, the codes at nominal) moved by less than their spread between runs.

## Comparator input lines and out pin

The drawn comparator tripped at +51.1 uV at tt against +6.9 uV on its schematic (section "Rows with every leaf drawn"). In the first drawing inn ran on the met1 line 0.45 um below the pair's diffusion and inp on the line 1.25 um below, so the extraction gave inn 1.150 fF to d1 + d2 and inp 1.023 fF. Both drains fall together while the pair integrates, and the 0.127 fF difference pulls inn further than inp. Both inputs float, so the difference stays as offset.

The two lines now change places at the axis. On the left inn takes the near line and inp the far one, and on the right the reverse, so each input passes both drains at both distances. inn changes line on met1 at x = -0.5 um, and inp passes under it on li and rises at x = +0.5 um. Each finger's gate contacts whichever line carries its net at that x. Both inputs leave on the far line at y = -1.25 um, inp at the west edge and inn at the east edge.

With both near segments 0.45 um from the diffusion, inn still took 0.027 fF more (1.100 against 1.074 fF). Its fingers sit in the middle of the row, where more drain strips lie within Magic's 8 um coupling halo of its gates. A scratch copy with the fingers ordered B B A A A A B B, extracted flat by Magic as signoff does, moved the difference to inp (1.101 against 1.073 fF). The near segment of inp therefore lies 0.35 um from the diffusion and that of inn 0.65 um, which leaves 0.006 fF. The met1 shield on vss between the diffusion and the lines was tried first on a scratch copy. With the lines as first drawn behind it, it left 0.029 fF, about what the fingers give, and added 4.4 fF to inn, against 1.0 fF for the lines as now drawn.

out no longer leaves at the east edge beside inn. It rises from its channel track on met3 over the strobe line and turns east along the top edge to a met2 pin 3 um east of strobe. The met3 turn has an open arm to the west as long as the east one, because the east arm alone put 0.09 fF more on x1 than on x2.

| Pin | Layer | Place (um) |
|---|---|---|
| inp | met1 | west edge, x = -24.0, y = -1.25 |
| inn | met1 | east edge, x = 24.0, y = -1.25 |
| strobe | met2 | top edge, x = 0, y = 21.0 |
| out | met2 | top edge, x = 3.0, y = 21.0 |
| vbn | met2 | bottom edge, x = 0, y = -6.0 |
| vdd | met1 | top ring, y = 20.6 |
| vss | met1 | bottom ring, y = -5.6 |

The cell stays 48.0 x 27.0 um (x -24 to 24, y -6 to 21). Couplings from the extracted comparator (`make layout`, then `signoff extract signoff/comparator.toml comparator`), read from `build/extracted/comparator.spice`:

| Extracted figure | First drawing | Now |
|---|---|---|
| inn to d1, to d2 | 0.072, 1.078 fF | 0.043, 1.046 fF |
| inp to d1, to d2 | 1.017, 0.006 fF | 1.045, 0.037 fF |
| inn to d1 + d2 | 1.150 fF | 1.089 fF |
| inp to d1 + d2 | 1.023 fF | 1.083 fF |
| inn, inp wiring | 13.68, 14.95 fF | 14.71, 14.81 fF |
| inn to inp | 3.87 fF | 4.29 fF |
| x1, x2 | 12.641, 12.641 fF | 13.054, 13.043 fF |
| out | 8.37 fF | 10.15 fF |
| wiring_fF | 137.3 fF | 139.5 fF |

From out, outb and strobe the inputs see 2.5 aF (inn to strobe), 1.8 aF (inp to out) and 1.7 aF (inp to outb), as before. They are fringe terms across 6 um or more, and no digital line runs beside an input. The latch nodes x1 and x2 reach inn through the pair's gates with 0.036 and 0.041 fF, and inp with 0.012 and 0.006 fF.

The trip point at tt, one run each at the nominal draw:

| Comparator | offset_mv | Command |
|---|---|---|
| Extracted | +0.0165 | `signoff sim signoff/lastbit.toml comp_offset --corner tt --samples 0 -j 1` |
| Schematic | +0.0069 | the same with `--schematic` |

These runs came before the core had its layout key, so lastbit simulated the five extracted leaves inside the hand-written adc_analog. The drawn comparator now trips within one search step (about 11.7 uV) of its schematic. The 9.6 uV that remain were not traced further. inn and inp still differ by 0.11 fF to t and 0.26 fF to vbn.

Other figures on the extracted comparator:

- `signoff run signoff/comparator.toml -j 2` ends SIGNOFF PASS: DRC clean, 27 devices and 7 ports match, comparator_resolve 6.61 us at ss (3.47 to 6.61 us over tt, ss and ff), and the planted pair-order fault is still caught.
- `signoff sim signoff/lastbit.toml comp_resolve --corner tt -j 1` decides both inputs right in 4.86 us.
- `signoff sim signoff/lastbit.toml weights --corner ff --samples 0 -j 1` reads 234.1 fF for top_plate_parasitic, against 232.7 fF in the CI run on 940c82a (limit 250 fF).

## Analog core as one macro

`layout/adc_analog.tcl` places the five drawn leaves by instance and paints the routes between them. The first drawing passed DRC apart from 35 met3 pads under the minimum area of 0.24 um2 (the via stacks that reach the switches' pins from above), which took pads of 0.60 x 0.40 um. LVS then failed on comp alone, because the comparator still had out on its inn edge, and matched once out moved to the top edge. Two DRC spacings at the out pin came from a route narrower than the pin, and the route now has the pin's width.

The switch pins lie inside their cells, so the core reaches them from above. In each bottom-plate switch, vin and vref climb from their met1 strips through via1 to via3 at the one height of each strip where the cell has no met2 or met3 nearby (6.75 um on vin, 6.48 um on vref). In each top-plate switch, top is reached on its met1 strip below the gate tracks and vcm on its met2 line above them. The bottom-plate switches stand at the array's column-pair pitch, so every bot stub crosses the bus region on met2 in a band free of the array's bit lines.

Figures on the core (`make layout`, then `signoff run signoff/adc_analog.toml`, and `signoff extract signoff/adc_analog.toml adc_analog` with `python3 scripts/coupling.py build/extracted/adc_analog.spice`):

| Figure | Result |
|---|---|
| Size | 250.0 x 160.0 um, 40000 um2 |
| Leaves' own area | 22258 um2 (two capdacs 14702, nine bpswitches 2044, bias 4135, comparator 1296, two tpswitches 81) |
| Largest difference between a digital net's coupling to top and to ref | 0.0025 fF (strobe), 0.0013 LSB |
| track to top and to ref | 0.2932 and 0.2931 fF |
| top and ref, wiring besides the bottom plates | 64.6 fF (53.6 fF of it to vss) and 10.9 fF besides vss |
| adc_dc at tt on the extracted core | 0 codes wrong, 71 s a run |
| power at tt on the extracted core | 127.03 nW, tail 74.67 nA, 8.1 min |
| model_linearity at tt on the extracted core | dnl 0.105 LSB, inl 0.133 LSB, trip point +5.1 uV, top_ratio 0.91251 (0.91346 with the leaves in the hand-written core) |
| model_match at tt on the extracted core, nominal and seeds 1 to 3 | model_residue 0.045 LSB, model_agreement 0 LSB, model_agreement_mismatch 1 LSB in each seed, model_residue_mismatch as the next note gives it |

The trip point in a conversion on the extracted core (+5.1 uV) lies within one search step of the schematic's +6.9 uV, so the symmetric input lines hold with the core's routes added.

The benches probe the flat core only at nets that the core labels: top and ref (adc_dc, weights, droop, comp_offset and model_match's conversions) and vbn (the power bench's tail replica, which read 74.67 nA). comp_noise probes the comparator's inner nets and devices on its own schematic netlist. Each of these runs gave its figure on the extracted core in the runs above.

## Model residues under mismatch on the extracted core

model_match at tt on the extracted core (`signoff sim signoff/lastbit.toml model_match --corner tt -j 2`) met the residue row at the nominal draw (0.045 LSB) and missed it under seeds 1 and 3 (2.0 and 16.0 LSB). The flat extraction orders its devices differently from the hierarchical netlist, so each seed draws other values than before, and in these two seeds one input's decisive residue fell within a few microvolts of the trip point.

- Seed 1: the transistors' own decisions put the trip point above 0.486 mV at one strobe and at or below 0.459 mV at another, so no single trip point fits every decision of the conversion. The model's trip point (0.476 mV) lies between them, the noiseless model kept a bit that the transistors dropped at 85.5 LSB, and the two residues parted by 2 LSB on the next strobe.
- Seed 3: the model's trip point (-0.250 mV) lies 9 uV below the bracket of the transistors' decisions, and at 192.25 LSB the two took other patterns from the third strobe on.

On the strobes before the first decision that differed, the residues agreed within 0.036 to 0.058 LSB in every seed. The residue difference was therefore measuring the comparator's trip point at a knife-edge, which the code comparison already judges, and not the array or its charge. Fix: the model replays the transistors' decisions (`+decisions=FILE` in the model, `decisions=` in `convert()`), so both sides try the same pattern at every strobe, and the row compares every strobe within 8 LSB of the decision. The same runs' transistor residues against the replayed model give 0.045 LSB at the nominal draw and 0.036, 0.058 and 0.044 LSB under seeds 1 to 3. Codes of the model on its own decisions are still compared by the agreement rows, and the figure on the model's own decisions before the first difference is still printed (residue_diff_same_trials_lsb).

`make model-mismatch MISMATCH_SAMPLES=5 MISMATCH_JOBS=5` then ran model_match at tt on seeds 1 to 5 of the extracted core with the replay, outside CI, in 7.7 minutes. Every row was met in every seed:

| Seed | Model's trip point (comp_offset) | Trip point from the transistors' decisions | residue_diff_lsb | Codes, transistors against the noiseless model |
|---|---|---|---|---|
| none | +0.005 mV | -0.203 to +0.187 mV | 0.045 | equal at all 14 inputs |
| 1 | +0.476 mV | none fits: kept at +0.485, cleared at +0.459 mV | 0.036 | one code apart at 16.5 and 85.5 LSB |
| 2 | +0.549 mV | +0.443 to +0.612 mV | 0.058 | equal |
| 3 | -0.250 mV | -0.241 to -0.191 mV | 0.044 | one code apart at 192.25 LSB |
| 4 | -1.290 mV | none fits: kept at -1.284, cleared at -1.305 mV | 0.045 | one code apart at 85.5 LSB |
| 5 | -0.212 mV | -0.227 to -0.206 mV | 0.040 | equal |

model_agreement_mismatch read 0 or 1 code, with noise on in the model. In two of the five seeds the transistors' own decisions differ by 20 to 26 uV in where they put the trip point, so the comparator's trip point in a conversion depends on the cycle by about 0.03 LSB, which the model's single trip point cannot follow. We have not traced that dependence to a device.
