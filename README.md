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

`signoff run` ends SIGNOFF PASS on both configurations, `signoff/capdac.toml` (the drawn array) and `signoff/lastbit.toml` (the ADC), in the clean-clone CI run recorded below. Every row of the specification and of our own is met. The one open item in `signoff/pending` is a change that the benches need before the comparator is drawn. The capacitor array is drawn and extracted (capacitance only), and both arrays of adc_analog are that extracted netlist in every bench. The switches, comparator and bias are schematics, and the logic runs as RTL through d_cosim, or as kit cells in the power bench. DNL and INL come from the real-number model, characterised at each corner inside the same run.

| Row (the specification's limit) | Result | From |
|---|---|---|
| Codes wrong at eight code centres, typical (0) | 0 | transistors, extracted array |
| Largest error after mean removal, every corner and 5 mismatch seeds a corner (2 LSB) | 0.625 LSB (tt, seed 4) | transistors, extracted array |
| Comparator resolves +/-0.49 mV (40 us) | 6.0 us (ss) | schematic |
| Comparator offset at 3 sigma, 30 seeds (6 mV) | -3.61 / +3.45 mV | schematic comparator in a conversion's first cycles |
| Top-plate droop over one conversion, ff, 70 C (0.25 LSB) | 0.0026 LSB, and 0.113 LSB at 1.1 V | extracted array |
| Bias within 5 % after a 100 us supply ramp (2 ms) | 0.090 ms (ss) | schematic |
| Total power, typical, 1 kS/s (500 nW, stretch 250 nW) | 126.4 nW | transistors, logic as kit cells |
| DNL, code-density ramp (0.5 LSB) | 0.14 LSB (ff) | model |
| INL, code-density ramp (stretch 0.25 LSB) | 0.15 LSB (ff) | model |
| Model against transistors, codes of the eight inputs (1 LSB) | 0 LSB at every corner | model and transistors |
| Logic bench, reset test, routing, setup and hold slack | 0 failures, 0 unknowns, 0 violations, 49993 ns and 0.209 ns | RTL, routed logic |

The datasheet (`doc/datasheet.md`) gives every row with its corner and margin, the rows of our own, the offset under mismatch, the droop over the supply range, the model's parameters, the array's weights, the noise estimate and the curves.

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
| `make` | Netlists the five leaf schematics with xschem, draws the five leaves with Magic, synthesises the logic with Yosys, writes its gate-level SPICE and compiles the RTL for d_cosim, all into `build/` |
| `make layout` | Runs the five scripts in `layout/` in Magic, each writing `build/layout/CELL.gds` and printing its placement (the array's common-centroid map and bit centroids, the pair's strip nets and centroids) |
| `make adc` | The main job: adc_dc at the typical corner, printing the eight codes and the error |
| `make -j4 crossings` | Outside CI: bias_startup, comp_resolve, droop and adc_dc at the five crossings, logs in `build/crossings/` (about 9 minutes) |
| `make model-mismatch` | Outside CI: model_match at tt on mismatch seeds 1 to 5 (MISMATCH_SAMPLES), every sample's codes, residues and trip point in `build/mismatch/model_match.log` |
| `make logic-bench` | The self-checking logic bench and reset test around the model, in Icarus |
| `make logic-flow` | The conversion logic through the stock OpenROAD flow on sky130hd, then OpenSTA at the slow and fast Liberty |
| `make datasheet` | Outside CI, after `signoff run signoff/lastbit.toml`: the datasheet's plots from the run folders (needs matplotlib) |
| `make check` | The test command: the build, pytest, `signoff run` on each configuration in `signoff/`, then the open items in `signoff/pending` |

`.ci/run` installs what the test command uses and calls `make check`. `make layout-plots` remakes the layout pictures in `doc/` with KLayout (`doc/layout_plot.py`), outside CI.

## Tools

| Tool | Used for |
|---|---|
| signoff | The project's sign-off. It runs every bench at every corner its rows name and judges each figure against the specification's limits. For the drawn array it also runs DRC, LVS and the extraction. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending` |
| ngspice 45 with d_cosim | Every bench. The RTL runs in Icarus inside ngspice |
| xschem | Netlists of the leaf schematics, with the PDK's xschemrc |
| Magic | Draws the five leaves with the PDK's device generators, and extracts them for LVS and the benches (through signoff) |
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
| `scripts/` | `gates_to_spice.py`, which types the mapped netlist out as SPICE, and `linearity.py`, which gives DNL and INL from a code-density record |
| `benches/` | Plain ngspice decks, one per bench, the command benches of the model (`model_linearity.py`, `model_match.py` with `model_codes.sv`) and the logic bench (`logic_bench.py` with `logic_bench.sv`) |
| `signoff/` | The sign-off configurations (`lastbit.toml` for the ADC, and one for each drawn leaf: `capdac.toml`, `comparator.toml`, `tpswitch.toml`, `bpswitch.toml`, `bias.toml`), the locked limits and the open items. `crossings/corners.toml` adds the crossings and is run only by `make crossings` |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | One Magic script for each leaf: `capdac.tcl`, `comparator.tcl`, `tpswitch.tcl`, `bpswitch.tcl`, `bias.tcl` |
| `doc/` | The datasheet with its plots and `datasheet_plots.py`, which makes them, the design review, the design notes, the crossings, and the layout pictures with `layout_plot.py`, which makes them |

## Capacitor array layout

![Capacitor array](doc/capdac_layout.png)

`layout/capdac.tcl` places an 18 x 18 grid of 2 x 2 um cap_mim_m3_1 units. The 16 x 16 core carries the bits, and a ring of dummies has both plates on vss. The map puts bits 1, 0 and 2 in the centre, then bits 3 and 4, 5 and 6 in squares around them, and bits 8 and 7 on interleaved lattices in the outer half. Every bit but 1 and 0 is symmetric about both centre lines, and bits 1 and 0 sit half a pitch off the centre in each axis.

Columns pair up around a channel of met2 lines, one line for each net in the pair, and each unit's met3 bottom plate reaches its line through a tab and via2. The lines run south to one met3 bus for each port, where the pins are. The top plate's met4 straps run only over the columns and join north of the array, so no top-plate metal crosses a bit line. Magic's capm.11 spacing (1.34 um from capm to any other met3) sets the row pitch of 3.48 um. The reference array of the comparator's other input is the same cell.

## CI

The figures above come from one run of `.ci/run` in a clean clone beside the shared folder, with an empty HOME and CI=true, on the 8-core machine of 2026-12-25, on commit 043b972. The commit after it changes only this section. The run took 13 min 12 s and exited 0. `signoff/capdac.toml` and `signoff/lastbit.toml` both ended SIGNOFF PASS, and `signoff/pending` holds the one open item named above. The power bench took 10.1 minutes in that run and set its wall time. Two earlier runs printed the same figures: one on f86c160 (the same design with an extra parameter copy in the droop deck), in 12 min 1 s with power at 8.6 minutes, and one on da1a496 (before the documents were finished), in 20 min 13 s with power at 14.3 minutes. `make datasheet` on the f86c160 run remade every plot in `doc/` byte for byte. The processes' own CPU time was 56 and 61 minutes in the last two runs, while their summed wall times were 109 and 61 core-minutes. So the machine's share of the cores varies from run to run, and a single run's minutes are only a rough guide. All five planted faults were caught:

| Fault | Caught by |
|---|---|
| The bias start-up's kick device drains into the mirror gate line | bias_startup gives no settling time at tt and ss |
| One unit of bit 6 wired to bit 5 in the layout script | LVS |
| dac5 and dac4 exchanged between the adc_analog pins and their bottom-plate switches | dnl through the model (15.9 LSB), whose weights are taken through those pins |
| The characterisation takes the array's own 48 fF for the whole top-plate parasitic | model_residue (0.58 LSB), while the codes of all 14 inputs still agree |
| The SAR stores the MSB from the inverted comparator output | logic_bench (15764 failures) |

### Budget

Each run takes one core. signoff starts the runs in the order of the rows, with power first, eight at a time, and runs the faults after the rows. The configurations run one after another. The times come from the CI run on 043b972. Each is taken from the first to the last file written in its run folder.

| Run | Runs | Minutes a run | Core-minutes |
|---|---|---|---|
| power, tt | 1 | 10.1 | 10.1 |
| adc_dc, tt, ss and ff, and 5 seeds at each | 18 | 0.9 to 1.0 | 16.3 |
| model_match, tt, ss and ff, and 3 seeds at tt | 6 | 2.5 to 2.8 | 16.2 |
| comp_offset, 30 seeds at tt | 30 | 0.17 to 0.23 | 6.0 |
| model_linearity, tt, ss and ff | 3 | 1.4 | 4.1 |
| droop, ff at 1.3 and 1.1 V | 2 | 0.5 | 1.0 |
| logic_flow | 1 | 1.1 | 1.1 |
| weights, comp_resolve and bias_startup at three corners, logic_bench | 10 | under 0.15 | 0.5 |
| **`signoff/lastbit.toml`, rows** | 71 | | 55.3 core-minutes, 10.1 min wall |
| Faults: model_parasitic_array_only (model_match at tt), dac_bit_swap (model_linearity at three corners), bias_kick_drain (bias_startup at three corners), logic_polarity (logic_bench) | 8 | 0.01 to 2.4 | 6.0 core-minutes, 2.4 min wall |
| **`signoff/capdac.toml`** (DRC, LVS, extraction, droop at ff, layout fault) and the build with pytest | | | 0.7 min wall |
| **Whole run** | | | 13 min 12 s |

The rows other than power ended 7.5 minutes in, so the power bench stays the long pole, with 2.6 minutes to spare. In the f86c160 run the same rows took 102.4 core-minutes. At those two runs' core-minutes, a 2-core machine would take about 31 to 55 minutes.
