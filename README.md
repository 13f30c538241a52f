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

Every figure below comes from one run of `.ci/run` in a clean clone on 2026-12-25 (the run recorded under "CI"), which runs `signoff run` on `signoff/capdac.toml` and `signoff/lastbit.toml`. The capacitor array is drawn and extracted (capacitance only), and both arrays of adc_analog are that extracted netlist in every bench. The switches, comparator, bias and logic are schematics (xschem netlists with estimated wire loads, the logic as RTL through d_cosim or as kit cells in the power bench). DNL and INL come from the real-number model, characterised at each corner inside the same run. `signoff/capdac.toml` ends SIGNOFF PASS. `signoff/lastbit.toml` ends SIGNOFF PASS as well. Every row of the specification and of our own configuration is met, and `signoff/pending` is empty. The datasheet (`doc/datasheet.md`) gives the same figures with their margins and plots.

| Row (the specification's limit) | Result | Worst case | From |
|---|---|---|---|
| Codes wrong at eight code centres, typical (0) | 0 (16, 50, 85, 127, 128, 171, 205, 240 all exact) | tt | extracted array, other blocks schematic |
| Largest error after mean removal, every corner (2 LSB) | 0 LSB | tt, ss, ff | extracted array, other blocks schematic |
| The same under mismatch, 5 seeds at each corner (2 LSB) | 0.625 LSB | tt, seed 4 (0.5 LSB at ss, seed 4) | extracted array, other blocks schematic |
| Comparator resolves +/-0.49 mV (40 us) | 6.0 us | ss (4.6 us at tt, 3.3 us at ff) | schematic, inputs held on the extracted array |
| Comparator offset at 3 sigma, 30 seeds (6 mV) | -2.6 mV and +2.9 mV (sigma 0.92 mV) | tt | schematic, inputs held on the extracted array |
| Top-plate droop over one conversion, ff, 70 C (0.25 LSB) | 0.0023 LSB in both configurations | ff | extracted array with the schematic switch and comparator |
| Bias within 5 % after a 100 us supply ramp (2 ms) | 0.090 ms | ss | schematic |
| Total power, typical, 1 kS/s, logic as kit cells (500 nW, stretch 250 nW) | 126 nW, all three codes right, tail 75.0 nA | tt | extracted array, other blocks schematic |
| DNL from a code-density ramp (0.5 LSB) | 0.10 / 0.11 / 0.12 LSB | ff | model, at tt / ss / ff |
| INL from a code-density ramp (stretch 0.25 LSB) | 0.13 / 0.12 / 0.15 LSB | ff | model, at tt / ss / ff |
| Model against transistors on the eight inputs (1 LSB) | 0 LSB | tt, ss, ff | model, and the whole ADC with the extracted array |
| Logic bench failures and unknown outputs after reset (0) | 0 and 0 | 468 conversions, 100 reset releases | RTL around the model in Icarus |
| Routing violations after the stock flow (0) | 0 | | OpenROAD flow on sky130hd |
| Worst setup and hold slack with a 5 % derate (0 ns) | 49993 ns and 0.209 ns | setup at slow, hold at fast Liberty | routed logic, OpenSTA |
| Top-plate capacitance besides the bottom plates, our own row from the plan's budget (250 fF) | 221 fF | ff (219 fF at tt, 217 fF at ss) | extracted array, schematic comparator and switch |

Under mismatch the eight codes move together with the comparator's offset, by +2, -2 and -4 codes in three of the five seeds at every corner, and the mean removal takes that out. In seed 4 one code of the eight moves one code less than the rest at tt and ss, which leaves 0.625 and 0.5 LSB after the mean is removed. The power bench prints a figure only when its three codes are right and the comparator tail is within 20 % of 75 nA. No Liberty below 1.28 V ships for sky130_fd_sc_hd, so the slow timing corner is the lowest that does (ss, 1.28 V, -40 C). The offset figure moved from -3.3 / +2.9 mV in the last release to -2.3 / +2.6 mV when the comparator was redrawn with wires (the CI run before the pair was shortened). The netlist holds the same devices, sizes and nodes, but in another order, so the same 30 seeds draw other values for each device. The shorter pair (12/4 um instead of 12/5 um) then gave -2.6 / +2.9 mV and took the top plate from 266 fF to 221 fF at ff, inside the plan's 250 fF, as the design notes record.

### Real-number model

`model/adc_model.sv` converts with the same RTL as the transistors. At each trial it takes

    top - ref = (sum of w_k * v_bot_k - vin_sampled * sum of w_k) / (C_array + C_parasitic) + v_droop + v_ktc

and decides comp = 1 when top - ref plus the comparator's noise lies below the comparator's trip point. vin is sampled when track falls. The droop follows d(top - ref)/dt = -droop_rate * (top - ref), and the kT/C of both arrays is drawn once a conversion. Each of model_linearity and model_match characterises the blocks at its own corner through `model/characterise.py`, which runs the project's own decks with the corner's header and cells: the weights through adc_analog (weights), the trip point from the comparator's binary search (comp_offset), the droop rate fitted through zero to the two signed drifts (droop), and the comparator's noise from `.noise` (comp_noise, an estimate).

| Parameter (model_linearity's characterisation) | tt | ss | ff |
|---|---|---|---|
| Array, sum of the nine weights | 2437.0 fF | 2947.5 fF | 1994.6 fF |
| Top plate besides the bottom plates | 218.7 fF | 216.8 fF | 221.2 fF |
| Trip point, top - ref | +5.9 uV | -5.9 uV | +5.9 uV |
| Signed drifts at vin = 0 and 250 mV over 1 ms | -0.0009 / +0.0025 LSB | 0.0000 / +0.0014 LSB | -0.0007 / +0.0023 LSB |
| Droop rate | 0.013 /s | 0.006 /s | 0.012 /s |
| Comparator noise a decision (.noise estimate) | 86 uV rms | 80 uV rms | 98 uV rms |
| kT/C of both arrays | 56 uV rms | 49 uV rms | 65 uV rms |

The trip point is at the search's resolution of 11.7 uV. The drifts are below 0.003 LSB, which is also the solver's error at the deck's settings, so their sign carries no information and the droop term moves no code. `tests/test_model.py` shows that a trip point of one top-plate LSB moves every code-centre input up by one code, and minus one LSB moves them down. The model's ramp reads 0.086 LSB of DNL at code 127 when its noise and kT/C are set to zero (one run outside CI on the tt parameters above), which is the step error of the 127/128 carry in the extracted array.

### Conversion logic

rst_n asserts at once and is released through a two-flop synchroniser on clk, so every register leaves reset on one edge. The first conversion enters cycle 0 at the third rising edge after rst_n rises. The logic bench (`benches/logic_bench.sv`) runs the RTL around the model with ideal weights, no trip point, droop or comparator noise, and kT/C at 27 C. It converts every code centre, both ends and inputs beyond them, and the 127/128 carry in both directions, checking each code and the cycle sequence. Its reset test holds rst_n low from time zero with the clock running, watches every output for unknowns, and then releases rst_n at ten phases of the clock (0, +/-0.5, +/-1, +1.5 and +/-10 ns and +/-25 us around the rising and falling edges), each followed by a checked first conversion. Icarus models no recovery window, so the test shows that every register leaves reset on the same edge at every phase, not the split release itself. The planted polarity fault (the SAR keeps the MSB on the inverted comparator output) gave 15764 failures.

The flow script (`syn/logic_flow.py`) runs the stock OpenROAD flow on sky130hd with CORNERS = slow fast and a hold margin, then times the routed netlist with OpenSTA at the slow and the fast Liberty in turn with a 5 % derate. The stock flow replaces the RTL's clock buffer with its own clock tree, so the routed netlist is not the Yosys netlist that the power bench simulates.

### Capacitor array

| Check or figure | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS against the schematic (Magic and Netgen) | 324 devices and 11 ports match |
| Planted layout fault (one unit of bit 6 on bit 5's line) | caught by LVS |
| Area | 7351 um2 (105.5 x 69.6 um) |
| Extracted wiring capacitance | 666 fF: 278 fF between bottom-plate lines, 270 fF from them to vss and the substrate, 118 fF on the top plate (70 fF of it to the bottom plates, which adds to the weights) |

The weights bench takes each bit's weight through adc_analog on the extracted array, with vin sampled at the bit's nominal weight so that the top plate returns near vcm. Weights are in units of a 256-unit array.

| Figure | tt | ss | ff |
|---|---|---|---|
| w8 / w7 / w6 | 127.958 / 64.017 / 32.002 | 127.965 / 64.014 / 32.002 | 127.948 / 64.021 / 32.003 |
| w5 / w4 / w3 / w2 | 16.002 / 8.006 / 4.006 / 2.003 | 16.002 / 8.005 / 4.005 / 2.002 | 16.003 / 8.008 / 4.007 / 2.003 |
| w1 / w0 (terminating unit) | 1.003 / 1.003 | 1.003 / 1.003 | 1.004 / 1.004 |
| Step error at 63/64 and 191/192 | -0.005 LSB | -0.004 LSB | -0.006 LSB |
| Step error at 127/128 | -0.082 LSB | -0.068 LSB | -0.100 LSB |
| Top-plate capacitance besides the bottom plates, comparator gate included (plan's budget 250 fF) | 219 fF | 217 fF | 221 fF |
| Of that, the array's own straps and wiring | 48 fF | 48 fF | 48 fF |
| Share of each step that reaches the comparator (top_ratio) | 0.918 | 0.931 | 0.900 |

The top-plate parasitic row is our own, from the plan's budget. Nearly all of the load outside the array is the comparator's input gate. Three layouts of the array's straps left it at 266 fF at ff, and the pair at 12/4 um instead of 12/5 um met it, as the design notes record.

Other figures of the same run:

| Figure | Value |
|---|---|
| Comparator tail drain-source voltage at ss, 1.1 V, 0 C, top plate at vcm -/+ 0.12 V | 151 mV / 251 mV |
| Bias tail replica current, tt / ss / ff | 75 / 60 / 100 nA |

The crossings of supply, temperature and passives against transistors were run outside CI on the schematic, on the extracted array and again on the design of this release, and every row holds at each of them, as the Crossings note records. Droop peaks at ff, 1.1 V, 70 C with 0.112 LSB, where the top-plate switch's pfet has its least reverse gate bias.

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
| PMOS input pair 0.81/0.81 um | nfet_01v8_lvt pair of 12/4 um, latch devices of 5/5 um | pfet_01v8 needs about 0.9 V of VSG at 37.5 nA and 0 C, so no PMOS pair fits under 1.1 V at this vcm, and pfet_01v8_lvt matches three times worse. L = 4 rather than 5 keeps the top plate inside its 250 fF budget |
| SR latch on the latch nodes | One inverter on each latch node, then a NOR latch | NAND inputs loaded the latch nodes unequally after each decision and gave 2.7 mV of hysteresis |

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the five leaf schematics with xschem, draws the capacitor array with Magic, synthesises the logic with Yosys, writes its gate-level SPICE and compiles the RTL for d_cosim, all into `build/` |
| `make layout` | Runs `layout/capdac.tcl` in Magic, which prints the array's common-centroid map and each bit's centroid and writes `build/layout/capdac.gds` |
| `make adc` | The main job: adc_dc at the typical corner, printing the eight codes and the error |
| `make -j4 crossings` | Outside CI: bias_startup, comp_resolve, droop and adc_dc at the five crossings, logs in `build/crossings/` (about 9 minutes) |
| `make logic-bench` | The self-checking logic bench and reset test around the model, in Icarus |
| `make logic-flow` | The conversion logic through the stock OpenROAD flow on sky130hd, then OpenSTA at the slow and fast Liberty |
| `make datasheet` | Outside CI, after `signoff run signoff/lastbit.toml`: the datasheet's plots from the run folders (needs matplotlib) |
| `make check` | The test command: the build, pytest, `signoff run` on each configuration in `signoff/`, then the open items in `signoff/pending` |

`.ci/run` installs what the test command uses and calls `make check`. `klayout -zz -r doc/capdac_layout.py` remakes `doc/capdac_layout.png` after `make layout`.

## Tools

| Tool | Used for |
|---|---|
| signoff | The project's sign-off. It runs every bench at every corner its rows name and judges each figure against the specification's limits. For the drawn array it also runs DRC, LVS and the extraction. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending` |
| ngspice 45 with d_cosim | Every bench. The RTL runs in Icarus inside ngspice |
| xschem | Netlists of the leaf schematics, with the PDK's xschemrc |
| Magic | Draws the capacitor array, and extracts it for LVS and the benches (through signoff) |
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
| `model/` | The real-number model (`adc_model.sv`), its characterisation at a corner (`characterise.py`), the Icarus run that converts a list of inputs (`convert.py`) and the ideal parameters of the logic bench (`ideal.params`) |
| `scripts/` | `gates_to_spice.py`, which types the mapped netlist out as SPICE, and `linearity.py`, which gives DNL and INL from a code-density record |
| `benches/` | Plain ngspice decks, one per bench, the command benches of the model (`model_linearity.py`, `model_match.py` with `model_codes.sv`) and the logic bench (`logic_bench.py` with `logic_bench.sv`) |
| `signoff/` | The sign-off configurations (`lastbit.toml` for the ADC, `capdac.toml` for the drawn array), the locked limits and the open items. `crossings/corners.toml` adds the crossings and is run only by `make crossings` |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | `capdac.tcl`, the Magic script that draws the capacitor array |
| `doc/` | The datasheet with its plots and `datasheet_plots.py`, which makes them, the design review, the design notes, the crossings, and the layout plot with `capdac_layout.py`, which makes it |

## Capacitor array layout

![Capacitor array](doc/capdac_layout.png)

`layout/capdac.tcl` places an 18 x 18 grid of 2 x 2 um cap_mim_m3_1 units. The 16 x 16 core carries the bits, and a ring of dummies has both plates on vss. The map puts bits 1, 0 and 2 in the centre, then bits 3 and 4, 5 and 6 in squares around them, and bits 8 and 7 on interleaved lattices in the outer half. Every bit but 1 and 0 is symmetric about both centre lines, and bits 1 and 0 sit half a pitch off the centre in each axis.

Columns pair up around a channel of met2 lines, one line for each net in the pair, and each unit's met3 bottom plate reaches its line through a tab and via2. The lines run south to one met3 bus for each port, where the pins are. The top plate's met4 straps run only over the columns and join north of the array, so no top-plate metal crosses a bit line. Magic's capm.11 spacing (1.34 um from capm to any other met3) sets the row pitch of 3.48 um. The reference array of the comparator's other input is the same cell.

## CI

The figures above come from runs of `.ci/run` in a clean clone beside the shared folder, with an empty HOME, on an 8-core machine (2026-12-25). The design was the same in the last two runs, and every figure came out the same in both. The last run, on the commit that only moved the logic bench's Icarus compile into the model's helper, took 26 min 4 s and exited 0. `signoff/capdac.toml` and `signoff/lastbit.toml` both ended SIGNOFF PASS, and `signoff/pending` was empty. All four planted faults were caught:

| Fault | Caught by |
|---|---|
| The bias start-up's kick device drains into the mirror gate line | bias_startup gives no settling time |
| One unit of bit 6 wired to bit 5 in the layout script | LVS |
| dac5 and dac4 exchanged between the adc_analog pins and their bottom-plate switches | dnl through the model, whose weights are taken through those pins |
| The SAR keeps the MSB on the inverted comparator output | logic_bench failures |

| Part of the run | Time |
|---|---|
| Build, layout, pytest and `signoff run signoff/capdac.toml` (DRC, LVS, extraction, droop at ff, layout fault) | 1.5 min |
| `signoff run signoff/lastbit.toml`, rows (18 adc_dc runs, 30 offset searches, six model characterisations with their ramps and transistor runs, the flow, power and the rest, 8 at a time) | 20.5 min |
| `signoff run signoff/lastbit.toml`, faults (the three of this configuration together) | 4 min |

The long pole is the power bench, at 16 minutes in this run, which signoff starts about 4 minutes into the rows, after the adc_dc, comparator and droop runs. ngspice needs chgtol and trtol set tight for the kit cells, gmin = 1e-15 for the floating top plate slows it, and the reset synchroniser added two clock periods to its run. The run before it, on the same design, took 34 min 56 s with the power bench at 22.8 minutes. We did not trace the difference. The faults run after the rows, and the slowest is the swapped bit lines, which characterise and ramp the model again at every corner. On a 2-core machine CI would take well over an hour.
