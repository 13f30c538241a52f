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

Every figure below is from the schematic (xschem netlists with estimated wire loads), run by `signoff run signoff/lastbit.toml` within `.ci/run` in a clean clone (the run recorded under "CI"). Nothing is extracted yet, and nothing comes from the model yet. The verdict of that run is SIGNOFF OPEN, because the model and logic rows listed in `signoff/pending` have no bench yet.

| Row (the specification's limit) | Result | Worst case | From |
|---|---|---|---|
| Codes wrong at eight code centres, typical (0) | 0 (16, 50, 85, 127, 128, 171, 205, 240 all exact) | tt | schematic |
| Largest error after mean removal, every corner (2 LSB) | 0 LSB | tt, ss, ff | schematic |
| The same under mismatch, 5 seeds at each corner (2 LSB) | 0.875 LSB | ss, seed 1 | schematic (the array is not drawn yet) |
| Comparator resolves +/-0.49 mV (40 us) | 6.3 us | ss (3.4 us at ff) | schematic |
| Comparator offset at 3 sigma, 30 seeds (6 mV) | -3.3 mV and +2.9 mV | tt | schematic |
| Top-plate droop over one conversion, ff, 70 C (0.25 LSB) | 0.15 LSB | ff | schematic (the array is not drawn yet) |
| Bias within 5 % after a 100 us supply ramp (2 ms) | 0.090 ms | ss | schematic |
| Total power, typical, 1 kS/s, logic as kit cells (500 nW, stretch 250 nW) | 127 nW (vdd, vref and vcm together), all three codes right, tail 75.0 nA | tt | schematic |
| DNL, INL, model agreement, logic bench and flow | not built | | |

The power bench prints a figure only when its three codes are right and the comparator tail is within 20 % of 75 nA. Of the 127 nW, the vref source delivers 0.14 nW and vcm 0.03 nW.

Other figures of the same run:

| Figure | Value |
|---|---|
| Comparator tail drain-source voltage at ss, 1.1 V, 0 C, top plate at vcm -/+ 0.12 V | 147 mV / 247 mV |
| Share of each DAC step that reaches the comparator (top_ratio, ff) | 0.88 |
| Bias tail replica current, tt / ss / ff | 75 / 60 / 100 nA |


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
| PMOS input pair 0.81/0.81 um | nfet_01v8_lvt pair of 12/5 um, latch devices of 5/5 um | pfet_01v8 needs about 0.9 V of VSG at 37.5 nA and 0 C, so no PMOS pair fits under 1.1 V at this vcm, and pfet_01v8_lvt matches three times worse |
| SR latch on the latch nodes | One inverter on each latch node, then a NOR latch | NAND inputs loaded the latch nodes unequally after each decision and gave 2.7 mV of hysteresis |

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the five leaf schematics with xschem, synthesises the logic with Yosys, writes its gate-level SPICE and compiles the RTL for d_cosim, all into `build/` |
| `make adc` | The main job: adc_dc at the typical corner, printing the eight codes and the error |
| `make check` | The test command: the build, pytest, `signoff run` on each configuration in `signoff/`, then the open items in `signoff/pending` |

`.ci/run` installs what the test command uses and calls `make check`.

## Tools

| Tool | Used for |
|---|---|
| signoff | The project's sign-off. It runs every bench at every corner its rows name and judges each figure against the specification's limits. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending` |
| ngspice 45 with d_cosim | Every bench. The RTL runs in Icarus inside ngspice |
| xschem | Netlists of the leaf schematics, with the PDK's xschemrc |
| Icarus Verilog | The RTL through d_cosim |
| Yosys | Synthesis to sky130_fd_sc_hd |
| Python 3 with numpy and pytest | Scripts and their tests |
| SKY130 PDK (sky130A) in `$PDK_ROOT` | Device models and standard cells |

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: capdac, bpswitch, tpswitch, comparator, bias, with symbols. `capdac.py` types out `capdac.sch`, and `symbol.py` types out the box symbols of capdac, bpswitch, tpswitch and comparator |
| `spice/` | Hand-written levels above the leaves: adc_analog, adc (logic through d_cosim) and adc_gates (logic as kit cells) |
| `rtl/`, `syn/` | The conversion logic and its synthesis |
| `scripts/` | `gates_to_spice.py`, which types the mapped netlist out as SPICE |
| `benches/` | Plain ngspice decks, one per bench |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | The design review and the design notes |

## CI

The figures above come from one run of `.ci/run` in a clean clone with an empty HOME, on an 8-core machine (2026-12-24). It took 19 min 57 s and ended SIGNOFF OPEN with exit code 0. The planted bias start-up fault (the start-up's kick device drains into the mirror gate line) turned bias_startup from met to failed.

| Part of the run | Time |
|---|---|
| Build and pytest | under 1 min |
| One full-ADC run of adc_dc (8.06 ms, d_cosim), ss | 109 s |
| One full-ADC run of adc_dc, tt | 99 s |
| power (3.06 ms with the logic as kit cells, chgtol 1e-15, trtol 1), tt | 913 s |
| All benches (18 adc_dc runs, 30 offset searches, power and the rest, 8 at a time) | 20 min |

The power bench is the long pole. ngspice needs chgtol and trtol set tight for the kit cells, and the run then takes 13 to 15 minutes.
