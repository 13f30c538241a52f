# lastbit datasheet

lastbit is an 8-bit, 1 kS/s charge-redistribution SAR ADC for the sensing channel of an implantable cardiac monitor, in SKY130. It converts 0 to 250 mV against a 250 mV reference from one 10 kHz clock, runs from 1.1 to 1.3 V over 0 to 70 C, and draws about 126 nW at 1.2 V and 27 C. A binary-weighted array of 256 MIM units samples the input on its bottom plates and is its own DAC. One latched comparator decides each bit against a second, equal array held at vcm, and the conversion logic is synthesised on sky130_fd_sc_hd.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | analog in | Input, 0 to vref. It sees the whole array (about 2.4 pF) through the bottom-plate switches while sample is high |
| vref | analog in | DAC reference, 250 mV. Charge is drawn at each trial |
| vcm | analog in | Top-plate common mode, 0.55 V, sampled onto both arrays while track is high |
| clk | in | 10 kHz clock, one conversion every ten cycles |
| rst_n | in | Asynchronous reset, active low. It is released through a two-flop synchroniser on clk |
| data7 to data0 | out | Code of the last conversion, valid while ready is high and held until the next one |
| ready | out | High in cycle 9 of each conversion, when data has just been loaded |
| vdd | supply | 1.1 to 1.3 V |
| vss | supply | Ground. The logic's bridges are referred to it |

## Operation

A conversion takes ten clock cycles. Cycle 0 samples vin onto the bottom plates, with both top plates on vcm during its high half. Cycles 1 to 8 try bits 7 to 0. The rising edge sets the trial, the array settles during the high half, and the comparator is strobed on the falling edge. Cycle 9 presents the code with ready high.

| Cycle | sample | track | Bottom plates | strobe | ready |
|---|---|---|---|---|---|
| 0 | 1 | high half | vin | off | 0 |
| 1 to 8 | 0 | 0 | decided bits and the trial bit on vref, the rest on vss | low half | 0 |
| 9 | 0 | 0 | final code | off | 1 |

After rst_n rises, the second rising clock edge frees the logic in cycle 9, and the third enters cycle 0 of the first conversion. A release of rst_n at any phase of the clock gives a right first conversion.

## Specification

Every figure on this page, except where it names another command, comes from the clean-clone run of `.ci/run` that the README records under CI. Each row is judged by `signoff run signoff/lastbit.toml` at three corners: tt (1.2 V, 27 C), ss (1.1 V, 0 C, res and cap high) and ff (1.3 V, 70 C, res and cap low). Rows on transistors simulate the extracted capacitor array with the switches, comparator and bias as schematics. Model rows run the real-number model with parameters taken from those blocks at the same corner and seed.

| Row | Limit | Result | Worst at | Margin | From |
|---|---|---|---|---|---|
| Codes wrong at eight code centres (16 to 240 with 127/128), typical | 0 | 0 | tt | exact | transistors, extracted array |
| Largest error after mean removal, every corner | 2 LSB | 0 LSB | tt, ss, ff | 2 LSB | transistors, extracted array |
| The same under mismatch, 5 seeds a corner | 2 LSB | 0.625 LSB | tt, seed 4 (0.5 LSB at ss, seed 4) | 1.375 LSB | transistors, extracted array |
| Comparator resolves +/-0.49 mV after the strobe | 40 us | 6.0 us | ss (4.6 us tt, 3.3 us ff) | 34.0 us | schematic, inputs held on the extracted array |
| Comparator offset at 3 sigma, 30 seeds, at the MSB decision of a conversion | +/-6 mV | -3.61 / +3.45 mV | tt | 2.39 mV | schematic comparator in adc_analog, extracted array |
| Top-plate droop over one conversion, 70 C | 0.25 LSB | 0.0026 LSB | ff | 0.247 LSB | extracted array with the schematic switch and comparator |
| Bias within 5 % after a 100 us supply ramp | 2 ms | 0.090 ms | ss (0.075 tt, 0.071 ff) | 1.91 ms | schematic |
| Total power at 1.2 V, 27 C, 1 kS/s, logic as kit cells | 500 nW (stretch 250 nW) | 126.4 nW | tt | 374 nW (stretch 124 nW) | transistors, extracted array |
| DNL from a code-density ramp | 0.5 LSB | 0.14 LSB | ff (0.11 tt, 0.10 ss) | 0.36 LSB | model |
| INL from a code-density ramp, stretch | 0.25 LSB | 0.15 LSB | ff (0.11 tt, 0.11 ss) | 0.10 LSB | model |
| Model against transistors, codes of the eight inputs | 1 LSB | 0 LSB | tt, ss, ff | 1 LSB | model and transistors, extracted array |
| Logic bench failures | 0 | 0 (468 conversions) | | | RTL around the model, Icarus |
| Unknown outputs after reset | 0 | 0 | | | RTL, Icarus |
| Routing violations | 0 | 0 | | | stock OpenROAD flow, sky130hd |
| Worst setup slack, 5 % derate | 0 ns | 49993 ns | slow Liberty | 49993 ns | routed logic, OpenSTA |
| Worst hold slack, 5 % derate | 0 ns | 0.209 ns | fast Liberty | 0.209 ns | routed logic, OpenSTA |
| Wrong decisions with the top plate at vcm -/+ 0.12 V (ours) | 0 | 0 | tt, ss, ff | | schematic, inputs held on the extracted array |
| Top-plate droop at ff, 1.1 V, 70 C (ours) | 0.25 LSB | 0.113 LSB | ff, 1.1 V | 0.137 LSB | extracted array with the schematic switch and comparator |
| Top-plate capacitance besides the bottom plates (ours) | 250 fF | 221 fF | ff (219 tt, 217 ss) | 29 fF | extracted array with the schematic comparator and switch |
| Residue difference, model against transistors, 14 inputs (ours) | 0.1 LSB | 0.048 LSB | tt | 0.052 LSB | model and transistors, extracted array |
| The same under mismatch, 3 seeds (ours) | 0.1 LSB | 0.050 LSB | tt, seed 1 | 0.050 LSB | model and transistors, extracted array |
| Codes of the eight inputs under mismatch, 3 seeds (ours) | 1 LSB | 0 LSB | tt | 1 LSB | model and transistors, extracted array |

The rows marked "ours" are not in the specification. They hold what the specification's rows rest on:

- The top-plate capacitance besides the bottom plates is held to 250 fF, so that at least 88 % of each step reaches the comparator at ff and the smallest step keeps about 0.9 mV.
- The swing row checks the comparator's decisions with the top plate 0.12 V either side of ref, beyond the largest excursion of the MSB trial (about 0.115 V).
- The droop row at 1.1 V holds the specification's droop limit at the lowest supply, where the off top-plate switch leaks most.
- The residue rows compare top - ref before each strobe on transistors and in the model, within 8 LSB of the decision, over 14 inputs, at nominal and on three mismatch seeds. The bound of 0.1 LSB sits above the transistors' own solver error, kickback and injection (about 0.004 LSB each) and the model's constant top-plate parasitic (up to 0.05 LSB near the decision), and below the 0.14 LSB that an MSB weight 0.2 unit off leaves.

No Liberty below 1.28 V ships for sky130_fd_sc_hd, so the slow timing corner is ss at 1.28 V and -40 C, the lowest that does. The fast one is ff at 1.95 V and -40 C.

## Offset under mismatch

The comparator's offset moves every code by the same amount, so it shows as an offset error of the whole ADC and mean removal takes it out of the error rows. The ADC's own offset error, the mean of code less expected code over the eight inputs of adc_dc, reads as follows under the five mismatch seeds of each corner (transistors, extracted array):

| Seed | tt | ss | ff | comp_offset at tt |
|---|---|---|---|---|
| 1 | 0 | 0 | 0 | -0.28 mV |
| 2 | +2.0 LSB | +2.0 LSB | +2.0 LSB | +1.60 mV |
| 3 | 0 | 0 | 0 | -0.16 mV |
| 4 | -1.6 LSB | -1.5 LSB | -2.0 LSB | -1.34 mV |
| 5 | -4.0 LSB | -4.0 LSB | -4.0 LSB | -3.27 mV |

In seed 4 at tt five codes move by -2 and three by -1, because the trip point lies within a few microvolts of a decision's top - ref there. The mean of the five seeds is -0.7 LSB and their sigma 2.2 LSB at tt.

The comparator_offset row searches the trip point at the MSB decision of a conversion, on the same adc_analog and therefore the same draws as adc_dc, and the two agree within 0.35 LSB at every seed at tt. Its 30 samples give a mean of -0.08 mV and a sigma of 1.18 mV. Nearly all of it is the input pair's threshold mismatch, as the design notes show.

## Droop over the supply range

The off top-plate switch leaks most at ff, 70 C and the lowest supply, where its pfet has the least reverse gate bias. The droop deck holds the cycle-1 pattern for 1 ms at vin = 0 and then at vin = 250 mV on one adc_analog and prints the larger drift in top-plate LSB (extracted array, switch and comparator as schematics).

| Supply at ff, 70 C | droop_lsb | Drift at vin = 0 | Drift at vin = 250 mV | Run |
|---|---|---|---|---|
| 1.1 V | 0.113 | -0.113 LSB | +0.005 LSB | CI, top_plate_droop_low_supply |
| 1.2 V | 0.0067 | -0.0067 LSB | +0.0018 LSB | outside CI, on the deck with KLU |
| 1.3 V | 0.0026 | -0.0026 LSB | +0.0014 LSB | CI, top_plate_droop |

The worst droop over the supply range is 0.113 LSB at 1.1 V, against the specification's 0.25 LSB. The 1.2 V figure comes from `signoff sim signoff/lastbit.toml droop --corner ff --at vdd=1.2` on commit b2bdd9f, outside CI (25 s on one thread).

## Linearity and the model

DNL and INL come from 20480 conversions of a ramp through the real-number model, from 2 LSB below zero to 2 LSB above full scale, at least 68 hits a code, with noise on. The model (`model/adc_model.sv`) converts with the same RTL as the transistors. At each trial it takes

    top - ref = (sum of w_k * v_bot_k - vin_sampled * sum of w_k) / (C_array + C_parasitic) + v_droop + v_ktc

and decides comp = 1 when top - ref plus the comparator's noise lies below the comparator's trip point. vin is sampled when track falls, the droop follows d(top - ref)/dt = -droop_rate * (top - ref), and the kT/C of both arrays is drawn once a conversion. Each of model_linearity and model_match characterises the blocks at its own corner and seed through `model/characterise.py`, which runs the project's own decks: the weights through adc_analog (weights), the trip point at the MSB decision of a conversion (comp_offset), the droop rate fitted through zero to the two signed drifts (droop), and the comparator's noise from `.noise` (comp_noise, an estimate).

| Parameter (model_linearity's characterisation) | tt | ss | ff |
|---|---|---|---|
| Array, sum of the nine weights | 2437.0 fF | 2947.5 fF | 1994.6 fF |
| Top plate besides the bottom plates | 218.7 fF | 216.8 fF | 221.2 fF |
| Trip point, top - ref | +4.1 uV | +9.3 uV | -1.8 uV |
| Signed drifts at vin = 0 and 250 mV over the 1 ms hold | -0.0026 / +0.0012 LSB | -0.0004 / +0.0012 LSB | -0.0026 / +0.0014 LSB |
| Droop rate | 0.015 /s | 0.007 /s | 0.016 /s |
| Comparator noise a decision (.noise estimate) | 86 uV rms | 80 uV rms | 98 uV rms |
| kT/C of both arrays | 56 uV rms | 49 uV rms | 65 uV rms |

The drifts lie near the solver's error at the deck's settings, so the droop term moves no code at these corners. The weights bench's 127/128 step error (below) is the DNL that the array itself leaves at code 127. The rest of the DNL shown comes from the noise of the record.

model_match converts 14 inputs on transistors and in the model at every corner: the eight code centres, whose codes the model_agreement row compares, and inputs a quarter LSB either side of the 63/64, 127/128 and 191/192 carries. At tt it also compares top - ref before each of the 112 strobes, with the model's noise and kT/C off, in top-plate LSB taken from the transistors' own first-trial slope.

| Figure (model_match at tt) | Nominal | Seeds 1 to 3 |
|---|---|---|
| residue_diff_lsb, strobes within 8 LSB of the decision | 0.048 LSB | 0.041 to 0.050 LSB |
| The same over every strobe (printed, not judged) | 0.26 LSB | 0.25 to 0.27 LSB |
| Codes, 14 inputs, model against transistors | equal | equal at the eight centres; the noisy model one code apart at one carry input in seeds 1 and 2 |
| top_ratio, weights deck against conversions | 0.9176 / 0.9153 | moves alike in both, within 1.5e-5 |

## Capacitor array

| Check or figure | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS against the schematic (Magic and Netgen) | 324 devices and 11 ports match |
| Area | 7351 um2 (105.5 x 69.6 um) |
| Extracted wiring capacitance | 666 fF in all: 278 fF between bottom-plate lines, 211 fF from them to vss and the substrate, 118 fF on the top plate (70 fF of it to the bottom plates, which adds to the weights), and 58 fF between the substrate and vss |

Each bit's weight is taken through adc_analog on the extracted array, with vin sampled at the bit's nominal weight so that the top plate returns near vcm. Weights are in units of a 256-unit array.

| Figure | tt | ss | ff |
|---|---|---|---|
| w8 / w7 / w6 | 127.958 / 64.017 / 32.002 | 127.965 / 64.014 / 32.002 | 127.948 / 64.021 / 32.003 |
| w5 / w4 / w3 / w2 | 16.002 / 8.006 / 4.006 / 2.003 | 16.002 / 8.005 / 4.005 / 2.002 | 16.003 / 8.008 / 4.007 / 2.003 |
| w1 / w0 (terminating unit) | 1.003 / 1.003 | 1.003 / 1.003 | 1.004 / 1.004 |
| Step error at 63/64 and 191/192 | -0.005 LSB | -0.004 LSB | -0.006 LSB |
| Step error at 127/128 | -0.082 LSB | -0.068 LSB | -0.100 LSB |
| Top-plate capacitance besides the bottom plates, comparator gate included | 219 fF | 217 fF | 221 fF |
| Of that, the array's own straps and wiring | 48 fF | 48 fF | 48 fF |
| Share of each step that reaches the comparator (top_ratio) | 0.918 | 0.931 | 0.900 |

Nearly all of the top-plate load outside the array is the comparator's input gate.

## Conversion logic

The logic bench (`benches/logic_bench.sv`) runs the RTL around the model with ideal weights, no trip point, droop or comparator noise, and kT/C at 27 C. It converts every code centre, both ends and inputs beyond them, and the 127/128 carry in both directions, checking each code and the cycle sequence. Its reset test holds rst_n low from time zero with the clock running, watches every output for unknowns, and then releases rst_n at ten phases of the clock (0, +/-0.5, +/-1, +1.5 and +/-10 ns and +/-25 us around the rising and falling edges), each followed by a checked first conversion. Icarus models no recovery window, so the test shows that every register leaves reset on the same edge at every phase, not the split release itself.

The flow script (`syn/logic_flow.py`) runs the stock OpenROAD flow on sky130hd with CORNERS = slow fast and a hold margin, then times the routed netlist with OpenSTA at the slow and the fast Liberty in turn with a 5 % derate. The stock flow replaces the RTL's clock buffer with its own clock tree, so the routed netlist is not the Yosys netlist that the power bench simulates.

## Noise

The transistors are silent in transient, so noise is an estimate. The comparator's input noise comes from `.noise` on the comparator of adc_analog, with the pair's and the tail's own contributions referred to the input by the gain from top - ref to the pair's drains. It is integrated over the time that the pair's current integrates on the latch nodes after the strobe. The model adds it at each decision and draws the kT/C of both arrays once a conversion.

| Figure | tt | ss | ff |
|---|---|---|---|
| Comparator input noise density at 1 kHz and 100 kHz (estimate) | 198 / 194 nV/rtHz | 201 / 198 nV/rtHz | 197 / 193 nV/rtHz |
| Integration time after the strobe | 2.5 us | 3.0 us | 2.0 us |
| Comparator noise at each decision (estimate) | 86 uV rms | 80 uV rms | 98 uV rms |
| kT/C of both arrays, once a conversion | 56 uV rms | 49 uV rms | 65 uV rms |
| Both together, in top-plate LSB | 0.115 LSB rms | 0.103 LSB rms | 0.134 LSB rms |

The variance is the density weighted by the integration window's sinc squared, from 1 Hz up, so the pair's flicker noise is in it.

## Curves

The plots are made by `doc/datasheet_plots.py` (`make datasheet`) from the run folders of the CI run named above. DNL and INL come from the model, the comparator's decisions from the schematic with its inputs held on the extracted array, the bias start-up from the schematic, and the conversion trace from the whole ADC on transistors with the extracted array (adc_dc at tt).

![DNL and INL from the model](datasheet_linearity.png)

![Comparator decisions at +/-0.49 mV](datasheet_comparator.png)

![Bias start-up](datasheet_bias_startup.png)

![One conversion](datasheet_conversion.png)

![Capacitor array](capdac_layout.png)
