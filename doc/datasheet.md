# lastbit datasheet

lastbit is an 8-bit, 1 kS/s charge-redistribution SAR ADC for the sensing channel of an implantable cardiac monitor, in SKY130. It converts 0 to 250 mV against a 250 mV reference from one 10 kHz clock, runs from 1.1 to 1.3 V over 0 to 70 C, and draws about @POWER@ nW at 1.2 V and 27 C. A binary-weighted array of 256 MIM units samples the input on its bottom plates and is its own DAC. One latched comparator decides each bit against a second, equal array held at vcm, and the conversion logic is synthesised on sky130_fd_sc_hd.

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
@SPEC_TABLE@

The rows marked "ours" are not in the specification. They hold what the specification's rows rest on:

- The top-plate capacitance besides the bottom plates is held to 250 fF, so that at least 88 % of each step reaches the comparator at ff and the smallest step keeps about 0.9 mV.
- The swing row checks the comparator's decisions with the top plate 0.12 V either side of ref, beyond the largest excursion of the MSB trial (about 0.115 V).
- The droop row at 1.1 V holds the specification's droop limit at the lowest supply, where the off top-plate switch leaks most.
- The residue rows compare top - ref before each strobe on transistors and in the model, within 8 LSB of the decision, over 14 inputs, at nominal and on three mismatch seeds. The bound of 0.1 LSB sits above the transistors' own solver error, kickback and injection (about 0.004 LSB each) and the model's constant top-plate parasitic (up to 0.05 LSB near the decision), and below the 0.14 LSB that an MSB weight 0.2 unit off leaves.

No Liberty below 1.28 V ships for sky130_fd_sc_hd, so the slow timing corner is ss at 1.28 V and -40 C, the lowest that does. The fast one is ff at 1.95 V and -40 C.

## Offset under mismatch

The comparator's offset moves every code by the same amount, so it shows as an offset error of the whole ADC and mean removal takes it out of the error rows. The ADC's own offset error, the mean of code less expected code over the eight inputs of adc_dc, reads as follows under the five mismatch seeds of each corner (transistors, extracted array):

@OFFSET_TABLE@

The comparator_offset row searches the trip point at the MSB decision of a conversion, on the same adc_analog and therefore the same draws as adc_dc, and the two agree within 0.35 LSB at every seed at tt. Its 30 samples give a mean of @OFFSET_MEAN@ mV and a sigma of @OFFSET_SIGMA@ mV. Nearly all of it is the input pair's threshold mismatch, as the design notes show.

## Droop over the supply range

The off top-plate switch leaks most at ff, 70 C and the lowest supply, where its pfet has the least reverse gate bias. The droop deck holds the cycle-1 pattern for 1 ms at vin = 0 and then at vin = 250 mV on one adc_analog and prints the larger drift in top-plate LSB (extracted array, switch and comparator as schematics).

| Supply at ff, 70 C | droop_lsb | Drift at vin = 0 | Drift at vin = 250 mV | Run |
|---|---|---|---|---|
@DROOP_TABLE@

The worst droop over the supply range is @DROOP_WORST@ LSB at 1.1 V, against the specification's 0.25 LSB. The 1.2 V figure comes from `signoff sim signoff/lastbit.toml droop --corner ff --at vdd=1.2`, outside CI.

## Linearity and the model

DNL and INL come from 20480 conversions of a ramp through the real-number model, from 2 LSB below zero to 2 LSB above full scale, at least 69 hits a code, with noise on. The model (`model/adc_model.sv`) converts with the same RTL as the transistors. At each trial it takes

    top - ref = (sum of w_k * v_bot_k - vin_sampled * sum of w_k) / (C_array + C_parasitic) + v_droop + v_ktc

and decides comp = 1 when top - ref plus the comparator's noise lies below the comparator's trip point. vin is sampled when track falls, the droop follows d(top - ref)/dt = -droop_rate * (top - ref), and the kT/C of both arrays is drawn once a conversion. Each of model_linearity and model_match characterises the blocks at its own corner and seed through `model/characterise.py`, which runs the project's own decks: the weights through adc_analog (weights), the trip point at the MSB decision of a conversion (comp_offset), the droop rate fitted through zero to the two signed drifts (droop), and the comparator's noise from `.noise` (comp_noise, an estimate).

| Parameter (model_linearity's characterisation) | tt | ss | ff |
|---|---|---|---|
@MODEL_TABLE@

The drifts lie near the solver's error at the deck's settings, so the droop term moves no code at these corners. The weights bench's 127/128 step error (below) is the DNL that the array itself leaves at code 127. The rest of the DNL shown comes from the noise of the record.

model_match converts 14 inputs on transistors and in the model at every corner: the eight code centres, whose codes the model_agreement row compares, and inputs a quarter LSB either side of the 63/64, 127/128 and 191/192 carries. At tt it also compares top - ref before each of the 112 strobes, with the model's noise and kT/C off, in top-plate LSB taken from the transistors' own first-trial slope.

| Figure (model_match at tt) | Nominal | Seeds 1 to 3 |
|---|---|---|
@MATCH_TABLE@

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
@WEIGHTS_TABLE@

Nearly all of the top-plate load outside the array is the comparator's input gate.

## Conversion logic

The logic bench (`benches/logic_bench.sv`) runs the RTL around the model with ideal weights, no trip point, droop or comparator noise, and kT/C at 27 C. It converts every code centre, both ends and inputs beyond them, and the 127/128 carry in both directions, checking each code and the cycle sequence. Its reset test holds rst_n low from time zero with the clock running, watches every output for unknowns, and then releases rst_n at ten phases of the clock (0, +/-0.5, +/-1, +1.5 and +/-10 ns and +/-25 us around the rising and falling edges), each followed by a checked first conversion. Icarus models no recovery window, so the test shows that every register leaves reset on the same edge at every phase, not the split release itself.

The flow script (`syn/logic_flow.py`) runs the stock OpenROAD flow on sky130hd with CORNERS = slow fast and a hold margin, then times the routed netlist with OpenSTA at the slow and the fast Liberty in turn with a 5 % derate. The stock flow replaces the RTL's clock buffer with its own clock tree, so the routed netlist is not the Yosys netlist that the power bench simulates.

## Noise

The transistors are silent in transient, so noise is an estimate. The comparator's input noise comes from `.noise` on the comparator of adc_analog, with the pair's and the tail's own contributions referred to the input by the gain from top - ref to the pair's drains. It is integrated over the time that the pair's current integrates on the latch nodes after the strobe. The model adds it at each decision and draws the kT/C of both arrays once a conversion.

| Figure | tt | ss | ff |
|---|---|---|---|
@NOISE_TABLE@

The variance is the density weighted by the integration window's sinc squared, from 1 Hz up, so the pair's flicker noise is in it.

## Curves

The plots are made by `doc/datasheet_plots.py` (`make datasheet`) from the run folders of the CI run named above. DNL and INL come from the model, the comparator's decisions from the schematic with its inputs held on the extracted array, the bias start-up from the schematic, and the conversion trace from the whole ADC on transistors with the extracted array (adc_dc at tt).

![DNL and INL from the model](datasheet_linearity.png)

![Comparator decisions at +/-0.49 mV](datasheet_comparator.png)

![Bias start-up](datasheet_bias_startup.png)

![One conversion](datasheet_conversion.png)

![Capacitor array](capdac_layout.png)
