# lastbit

lastbit is an 8-bit, 1 kS/s charge-redistribution SAR ADC for the sensing channel of an implantable cardiac monitor, in SKY130. It converts 0 to 250 mV against a 250 mV reference, runs from 1.1 to 1.3 V (1.2 V nominal) over 0 to 70 C, and is specified under 500 nW. It carries the converter of "An Ultra-Low Power Charge Redistribution Successive Approximation Register A/D Converter for Biomedical Applications" (S. Koppa, M. Mohandesi, E. John, Journal of Low Power Electronics, 2016) to this PDK. The structure is kept: a binary-weighted capacitor DAC that is its own sample-and-hold, one latched comparator and ten clock cycles a conversion.

```
 vin ──┐                                                                top
 vref ─┼── bpswitch x9 ── bot[8:0] ── capdac (256 Cu + dummy ring) ──────┬──────── inn ┐
 vss ──┘        ▲                                        vcm ─ tpswitch ─┘             │
                │ sample, dac[7:0]                        vcm ─ tpswitch ─ capdac ─ inp ┤ comparator ── comp ──┐
                │                                                 ▲ track       strobe ▲   ▲ vbn ── bias     │
 clk, rst_n ────┴──────────── sar_logic (sky130_fd_sc_hd) ────────┴────────────────────┴──────────────────────┘
                                     │ data[7:0], ready
```

The comparator's second input floats on a second capdac, sampled from vcm by a second tpswitch, so the kickback of the latch, the charge of the opening switches and their leakage reach both inputs alike.

## Results

`signoff run` ends SIGNOFF PASS on all seven configurations in the clean-clone CI run recorded below: `signoff/lastbit.toml` (the ADC), `signoff/adc_analog.toml` (the analog core as one macro) and one for each drawn leaf (`capdac`, `comparator`, `tpswitch`, `bpswitch`, `bias`). Every row of the specification and of our own is met, and `signoff/pending` holds no open item. The analog core is drawn as one macro from the five drawn leaves, and every transistor bench that instantiates adc_analog simulates it extracted flat (capacitance only), wiring between the leaves included. The logic runs as RTL through d_cosim, or as kit cells from their SPICE netlists in the power bench. DNL and INL come from the real-number model, characterised at each corner on the same extracted core inside the same run.

| Row (the specification's limit) | Result | From |
|---|---|---|
| Codes wrong at eight code centres, typical (0) | 0 | transistors, extracted core |
| Largest error after mean removal, every corner and 5 mismatch seeds a corner (2 LSB) | 0.875 LSB (tt seeds 1 and 4, ss seed 1) | transistors, extracted core |
| Comparator resolves +/-0.49 mV (40 us) | 6.61 us (ss) | extracted comparator |
| Comparator offset at 3 sigma, 30 seeds (6 mV) | -3.55 / +2.88 mV | extracted core, the comparator in a conversion's first cycles |
| Top-plate droop over one conversion, ff, 70 C (0.25 LSB) | 0.0037 LSB, and 0.0061 LSB at 1.1 V as mean + 3 sigma of 30 seeds | extracted core, and the extracted switch |
| Bias within 5 % after a 100 us supply ramp (2 ms) | 0.091 ms (ss) | extracted bias |
| Total power, typical, 1 kS/s (500 nW, stretch 250 nW) | 127.0 nW | extracted core, logic as kit cells |
| DNL, code-density ramp (0.5 LSB) | 0.14 LSB (ff) | model |
| INL, code-density ramp (stretch 0.25 LSB) | 0.15 LSB (ff) | model |
| Model against transistors, codes of the eight inputs (1 LSB) | 0 LSB at every corner | model and transistors, extracted core |
| Logic bench, reset test, routing, setup and hold slack | 0 failures, 0 unknowns, 0 violations, 49993 ns and 0.209 ns | RTL, routed logic |

ENOB, the end errors and the figure of merit have no limit in the specification. model_linearity prints them at every corner in the CI run, and `make enob` gives the transistors' ENOB outside CI. The datasheet sets them beside the published design's own.

| Figure | Result | From |
|---|---|---|
| ENOB, coherent sine of 4096 samples | 7.78 bits tt, 7.80 ss, 7.74 ff | model, the CI run |
| ENOB, coherent sine of 128 samples at tt | 8.02 bits | transistors, extracted core, `make enob ENOB_JOBS=6` on b13b94f |
| Offset and full-scale error | -0.042 LSB (ss) and -0.060 LSB (every corner), the largest | model, the CI run |
| Missing codes | 0 at every corner | model, the CI run |
| Figure of merit, P / (2^ENOB fs), tt | 491 fJ a conversion step | the power row and the transistors' ENOB |
| Core area | 250.0 x 160.0 um, 40000 um2 | `layout/adc_analog.tcl` |

The datasheet (`doc/datasheet.md`) gives every row with its corner and margin, the rows of our own, the offset and the droop under mismatch, the model's parameters, ENOB and the end errors beside the published design, the core's pins, checks and wiring, the array's weights, the noise estimate and the curves.

## Changes from the published design

| Published (180 nm, 1 V) | lastbit | Reason |
|---|---|---|
| 900 fF unit, 115.2 pF MSB | cap_mim_m3_1 unit of 2 x 2 um (about 9.2 fF), 2.37 pF in all | kT/C (45 uV at 70 C), matching (0.22 % a unit) and top-plate leakage set the unit, not the published value |
| Top plate sampled onto ground, 442 mV level shift | Top plate sampled onto a bench vcm of 0.55 V | The off switch sits under at least 0.43 V of reverse gate bias, and the comparator input needs no shift |
| Comparator reference input on a stiff source | Reference input on an equal capdac sampled from vcm by an equal tpswitch | Kickback, switch charge and leakage become common-mode instead of offset on the floating top plate |
| 1.0 V supply | 1.2 V (1.1 to 1.3 V) | 1.8 V devices at 1 V fail at the slow corner |
| A 75 nA current source, not described | Beta-multiplier bias with res_high_po and a start-up that turns itself off | The IP must bias itself. res_xhigh_po loses its temperature coefficient in ngspice |
| Four bench clocks | One 10 kHz clock, phases made by the logic | One clock pin, and the phases cannot drift apart |
| Custom flip-flops | SystemVerilog on sky130_fd_sc_hd | Kit cells, synthesised by Yosys |
| PMOS input pair 0.81/0.81 um | nfet_01v8_lvt pair of 12/4 um, latch devices of 5/5 um | pfet_01v8 needs about 0.9 V of VSG at 37.5 nA and 0 C, so no PMOS pair fits under 1.1 V at this vcm, and pfet_01v8_lvt matches three times worse. L = 4 rather than 5 keeps the top plate's parasitic under 250 fF, so at least 88 % of each step reaches the comparator at ff |
| SR latch on the latch nodes | One inverter on each latch node, then a NOR latch | NAND inputs loaded the latch nodes unequally after each decision and gave 2.7 mV of hysteresis |

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the five leaf schematics with xschem, draws the five leaves and the core with Magic, synthesises the logic with Yosys, writes its gate-level SPICE and compiles the RTL for d_cosim, all into `build/` |
| `make layout` | Runs the six scripts in `layout/` in Magic, each writing `build/layout/CELL.gds` and printing its placement (the array's common-centroid map and bit centroids, the pair's strip nets and centroids, the core's size), and the core's LEF |
| `make adc` | The main job: adc_dc at the typical corner, printing the eight codes and the error |
| `make -j4 crossings` | Outside CI: bias_startup, comp_resolve, droop and adc_dc at the five crossings, logs in `build/crossings/` (about 6 minutes) |
| `make model-mismatch` | Outside CI: model_match at tt on mismatch seeds 1 to 5 (MISMATCH_SAMPLES), every sample's codes, residues and trip point in `build/mismatch/model_match.log` |
| `make enob` | Outside CI: a coherent sine of 128 samples at tt on the whole ADC on transistors, in 16 runs of 8 conversions (ENOB_JOBS at a time, 8 by default), then ENOB, SINAD and the 128 codes from `scripts/sine_record.py`, all in `build/enob/adc_sine.log` (under 5 minutes with four at a time) |
| `make logic-bench` | The self-checking logic bench and reset test around the model, in Icarus |
| `make logic-flow` | The conversion logic through the stock OpenROAD flow on sky130hd, then OpenSTA at the slow and fast Liberty |
| `make datasheet` | Outside CI, after `signoff run signoff/lastbit.toml`: the datasheet's plots from the run folders (needs matplotlib) |
| `make check` | The test command: the build, pytest, `signoff run` on each configuration in `signoff/`, then the open items in `signoff/pending` |

`.ci/run` installs what the test command uses and calls `make check`. `make layout-plots` remakes the layout pictures in `doc/` with KLayout (`doc/layout_plot.py`), outside CI.

## Tools

| Tool | Used for |
|---|---|
| signoff | The project's sign-off. It runs every bench at every corner its rows name and judges each figure against the specification's limits. For each drawn leaf and the core it also runs DRC, LVS and the extraction, and for the core the LEF check. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending` |
| ngspice 45 with d_cosim | Every bench. The RTL runs in Icarus inside ngspice |
| xschem | Netlists of the leaf schematics, with the PDK's xschemrc |
| Magic | Draws the five leaves with the PDK's device generators and the core from the leaves, writes the core's LEF, and extracts them for LVS and the benches (through signoff) |
| Netgen | LVS (through signoff) |
| KLayout | DRC (through signoff) and the layout plot |
| Icarus Verilog | The RTL through d_cosim, the real-number model and the logic bench |
| OpenROAD flow scripts (`$FLOW_HOME`) and OpenSTA | Place and route of the logic on sky130hd, and its timing at the slow and fast Liberty |
| Yosys | Synthesis to sky130_fd_sc_hd |
| Python 3 with numpy and pytest | Scripts and their tests, the model's characterisation and the linearity code |
| matplotlib | The datasheet's plots, outside CI |
| SKY130 PDK (sky130A) in `$PDK_ROOT` | Device models, Magic and KLayout set-up, and standard cells |

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: capdac, bpswitch, tpswitch, comparator, bias, with symbols. `capdac.py` types out `capdac.sch`, and `symbol.py` types out the box symbols of capdac, bpswitch, tpswitch and comparator |
| `spice/` | Hand-written levels above the leaves: adc_analog, adc (logic through d_cosim) and adc_gates (logic as kit cells) |
| `rtl/`, `syn/` | The conversion logic, its synthesis and its flow script (`logic_flow.py` with the flow's configuration, SDC and timing script) |
| `model/` | The real-number model (`adc_model.sv`), its characterisation at a corner (`characterise.py`), the Icarus run that converts a list of inputs (`convert.py`), the reading of top - ref before each strobe (`residues.py`) and the ideal parameters of the logic bench (`ideal.params`) |
| `scripts/` | `gates_to_spice.py`, which types the mapped netlist out as SPICE, `linearity.py`, which gives DNL, INL, missing codes and the end errors from a code-density record, `spectrum.py`, which gives SINAD and ENOB from a coherent sine record, `sine_record.py`, which joins the codes of the `make enob` runs, and `coupling.py`, which reads the coupling of every digital net to top and to ref from an extracted adc_analog |
| `benches/` | Plain ngspice decks, one per bench, the command benches of the model (`model_linearity.py`, `model_match.py` with `model_codes.sv`) and the logic bench (`logic_bench.py` with `logic_bench.sv`) |
| `signoff/` | The sign-off configurations (`lastbit.toml` for the ADC, `adc_analog.toml` for the analog core, and one for each drawn leaf: `capdac.toml`, `comparator.toml`, `tpswitch.toml`, `bpswitch.toml`, `bias.toml`), the locked limits and the open items. `crossings/corners.toml` adds the crossings and is run only by `make crossings`, and `enob/sine.toml` adds the adc_sine bench, run only by `make enob` |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | One Magic script for each leaf (`capdac.tcl`, `comparator.tcl`, `tpswitch.tcl`, `bpswitch.tcl`, `bias.tcl`) and one for the core (`adc_analog.tcl`) |
| `doc/` | The datasheet with its plots and `datasheet_plots.py`, which makes them, the design review, the design notes, the crossings, and the layout pictures with `layout_plot.py`, which makes them |

## Layout

The analog core adc_analog is one macro, drawn by `layout/adc_analog.tcl`, which places the five drawn leaves by instance and paints the routes between them. Every leaf is drawn by a short Magic script of its own in `layout/`, which places the PDK's own devices (through Magic's device generators, or as painted MIM units in the array) and paints the wiring itself. The core and each leaf have a configuration of kind analog in `signoff/` with DRC, LVS and its rows on its extracted netlist, and `signoff/lastbit.toml` simulates the core extracted flat, wiring between the leaves included, wherever a bench instantiates adc_analog. Extraction is of capacitance only. The wiring figures below are pex's from the CI run, and the sizes are the scripts' own.

| Cell | Size | Wiring (pex) | Row of its own configuration |
|---|---|---|---|
| adc_analog | 250.0 x 160.0 um | 1681 fF, leaves included | dc_codes_typical at tt, and the digital coupling difference (ours) |
| capdac | 105.5 x 69.6 um | 665.7 fF | top_plate_droop at ff |
| comparator | 48.0 x 27.0 um | 139.5 fF | comparator_resolve at tt, ss, ff |
| tpswitch | 5.2 x 7.8 um | 8.3 fF | top_plate_droop at ff, 1.1 V, 30 samples, mean + 3 sigma |
| bpswitch | 20.7 x 11.0 um | 50.1 fF | dc_codes_typical at tt |
| bias | 119.9 x 34.6 um | 103.2 fF | bias_startup at tt, ss, ff |

### Analog core

![Analog core](doc/adc_analog_layout.png)

The signal array lies east of the comparator and the reference array west of it, each turned a quarter so that its met4 top-plate bar faces the comparator. The reference array and its top-plate switch are the exact mirror of the signal array and its switch about the comparator's axis, so top and ref each run 11.5 um of met4 from the bar to a via stack beside the comparator's input pin, and each switch sits just above its route and drops onto it from its own top strip. The nine bottom-plate switches stand in a column along the signal array's buses at the array's column-pair pitch (11.86 um), so that every bot stub crosses the bus region on met2 in a band where the array has no bit lines. The reference array's ten buses are all tied to vss. The bias lies under the signal side, with vbn on one met2 line on the axis up to the comparator's tail.

No digital line runs beside top or ref. strobe and comp leave the comparator's top edge on met4 straight to the north edge, each track line runs north on met4 4.5 um from its switch's top strip and joins its mirror above the arrays, and the dac lines leave the switch column eastward on met3. vdd and vss run as two rings (met3 north and south, met4 east and west). The pins are on the north edge (met4, vss on met3) and the east edge (dac7 to dac0 on met3), as the datasheet's pin table gives them. The script reads the leaves' GDS, so the Makefile redraws the core whenever a leaf changes, and Magic writes its LEF (`build/layout/adc_analog.lef`) beside the GDS.

### Capacitor array

![Capacitor array](doc/capdac_layout.png)

`layout/capdac.tcl` places an 18 x 18 grid of 2 x 2 um cap_mim_m3_1 units. The 16 x 16 core carries the bits, and a ring of dummies has both plates on vss. The map puts bits 1, 0 and 2 in the centre, then bits 3 and 4, 5 and 6 in squares around them, and bits 8 and 7 on interleaved lattices in the outer half. Every bit but 1 and 0 is symmetric about both centre lines, and bits 1 and 0 sit half a pitch off the centre in each axis.

Columns pair up around a channel of met2 lines, one line for each net in the pair, and each unit's met3 bottom plate reaches its line through a tab and via2. The lines run south to one met3 bus for each port, where the pins are. The top plate's met4 straps run only over the columns and join north of the array, so no top-plate metal crosses a bit line. Magic's capm.11 spacing (1.34 um from capm to any other met3) sets the row pitch of 3.48 um. The reference array of the comparator's other input is the same cell.

### Comparator

![Comparator](doc/comparator_layout.png)

The cell is mirrored about the vertical axis through the input pair. The pair is one row of ten 3/4 um nfet_01v8_lvt fingers ordered D A A B B B B A A D, so each drain is two inner strips shared by two fingers of one device, the tail takes the strips between, and both devices share one centroid. The three tail devices sit in a row below it. d1 and d2, x1 and x2, and out and outb in the channel are drawn as mirror images, and the two extracted drains differ by 0.02 fF. inp and inn share two met1 lines below the pair and change places at the axis, so each input passes both drains at both distances, and both leave on the far line (inp at the west edge, inn at the east edge). The latch, transfer gates, precharge devices and output latch lie above the pair, nfets under pfets around a channel of met2 tracks. out rises from the channel on met3 over strobe and leaves on met2 at the top edge, 3 um east of strobe, so no digital line leaves the cell beside an input.

### Switches

![Top-plate switch](doc/tpswitch_layout.png) ![Bottom-plate switch](doc/bpswitch_layout.png)

Both switches put their pfets in one row under the vdd rail and their nfets in one row over the vss rail, with a channel of met3 gate tracks between. In tpswitch the pass gate M1/M2 sits east of its inverter, and top is one 5 um met1 line that touches only M1 and M2. In bpswitch the three pass gates stand at the west edge, where bot leaves on met2, and the decode follows to the east.

### Bias

![Bias](doc/bias_layout.png)

M1 sits in the middle of M2's eight copies in one row of identical 2/4 um fingers with a dummy at each end. The PMOS mirror above it is one diffusion of 0.5/4 um fingers ordered D M4 M3 M3 M4 D. R1's 24 strips run side by side under the rows with a dummy strip at each end, and the start-up capacitor sits apart to the east. vbn leaves on one met2 line at the west edge.

## CI

The figures above come from one run of `.ci/run` in a clean clone beside the shared folder, with HOME unset and CI=true, on the 8-core machine of 2026-12-25, on commit ffbaf74. The commits after it change only the documents. Two earlier clean-clone runs, on df0d7d8 and d5b8312, before the last mends to the documents, the two residue rows' descriptions, the core script's unused settings, the record checks of the linearity and spectrum scripts and the tests' shared quantiser, printed the same figure for every row. The crossings were run on the same design (`doc/crossings.md`), and every row was met at every crossing. The run took 19 min 25 s and exited 0. All seven configurations ended SIGNOFF PASS, and `signoff/pending` holds no open item. All eight planted faults were caught:

| Fault | Configuration | Caught by |
|---|---|---|
| The comparator placed mirrored in the core, with comp taken from where its out pin then lies, so top reaches inp and ref reaches inn | adc_analog | LVS, which finds the comparator's halves wired the other way |
| comp taken north through the signal side's channel, 1.2 um beside the signal array's top-plate bar | adc_analog | digital_coupling_difference (3.32 fF), while DRC and LVS pass |
| The bias start-up's kick device drains into the mirror gate line, in the schematic and the layout alike | bias | bias_startup gives no settling time at tt and ss |
| One unit of bit 6 wired to bit 5 in the layout script | capdac | LVS |
| The input pair's fingers ordered A B B A A B B A in the layout script, so d1 takes both row ends | comparator | comparator_resolve gives no time at any corner, both decisions falling on one side |
| dac5 and dac4 exchanged between the adc_analog pins and their bottom-plate switches, in the netlist and the core's layout alike | lastbit | dnl through the model (15.97 LSB), whose weights are taken through those pins of the extracted core |
| The characterisation takes the array's own 48 fF for the whole top-plate parasitic | lastbit | model_residue (0.63 LSB), while the codes of all 14 inputs still agree |
| The SAR stores the MSB from the inverted comparator output | lastbit | logic_bench (15764 failures) |

### Budget

Each run takes one core. signoff starts the runs in the order of the rows, with power first, eight at a time, and runs the faults after the rows. The configurations run one after another, in the order of their file names. The times come from the CI run on ffbaf74. Each run is timed from the first to the last file written in its run folder, links left out, and each configuration from the first to the last file written in its own folder.

| Run | Runs | Minutes a run | Core-minutes |
|---|---|---|---|
| Build and pytest | | | 0.2 min wall |
| **`signoff/adc_analog.toml`** (DRC, LVS, extraction, LEF, adc_dc at tt, coupling, two layout faults) | 2 | 1.1 | 1.2 min wall |
| **`signoff/bias.toml`** (DRC, LVS, extraction, bias_startup at three corners, bias fault) | 6 | under 0.05 | 0.1 min wall |
| **`signoff/bpswitch.toml`** (adc_dc at tt) | 1 | 1.1 | 1.1 min wall |
| **`signoff/capdac.toml`** (droop at ff, layout fault) | 1 | 0.6 | 0.6 min wall |
| **`signoff/comparator.toml`** (comp_resolve at three corners, layout fault) | 6 | 0.1 | 0.2 min wall |
| power, tt | 1 | 7.8 | 7.8 |
| adc_dc, tt, ss and ff, and 5 seeds at each | 18 | 1.1 to 1.2 | 20.1 |
| model_match, tt, ss and ff, and 3 seeds at tt | 6 | 3.4 to 3.9 | 21.4 |
| comp_offset, 30 seeds at tt | 30 | 0.24 to 0.38 | 8.8 |
| model_linearity, tt, ss and ff | 3 | 1.8 to 2.2 | 5.9 |
| droop, ff at 1.3 and 1.1 V | 2 | 0.7 | 1.3 |
| logic_flow | 1 | 1.1 | 1.1 |
| weights, comp_resolve and bias_startup at three corners, logic_bench | 10 | under 0.2 | 0.8 |
| **`signoff/lastbit.toml`, rows** | 71 | | 67.2 core-minutes, 9.9 min wall |
| lastbit faults: model_parasitic_array_only (model_match at tt), dac_bit_swap (the core redrawn, then model_linearity at three corners), logic_polarity (logic_bench) | 5 | 0.01 to 3.8 | 3.8 min wall |
| **`signoff/lastbit.toml`, whole** | | | 13.7 min wall |
| **`signoff/tpswitch.toml`** (droop at ff, 1.1 V, 30 seeds) | 30 | 0.51 to 0.62 | 16.8 core-minutes, 2.3 min wall |
| **Whole run** | | | 19 min 25 s |

With the core extracted flat, an adc_dc run took 1.1 minutes, a model_match run 3.6 and the power run 7.8, against 1.4, 4.2 and 10.8 with the five leaves inside the hand-written adc_analog in the run before. Before the core's layout key landed, one adc_dc run at tt on it took 71 s and one power run 8.1 minutes beside other simulations. In lastbit the power bench ended about 8 minutes in and the other rows 9.9 minutes in, so the rows set its wall time. At these core-minutes, a 2-core machine would take about 55 minutes.
