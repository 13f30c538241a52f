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

Every figure on this page, except where it says otherwise, comes from one run of `.ci/run` in a clean clone on 2026-12-25, whose time the README records. Each row is judged by `signoff run signoff/lastbit.toml` at three corners: tt (1.2 V, 27 C), ss (1.1 V, 0 C, res and cap high) and ff (1.3 V, 70 C, res and cap low). Rows on transistors simulate the extracted capacitor array with the other analog blocks as schematics. Model rows run the real-number model with parameters taken from those blocks at the same corner.

| Row | Limit | Result | Worst at | Margin | From |
|---|---|---|---|---|---|
| Codes wrong at eight code centres (16 to 240 with 127/128), typical | 0 | 0 | tt | exact | transistors, extracted array |
| Largest error after mean removal, every corner | 2 LSB | 0 LSB | tt, ss, ff | 2 LSB | transistors, extracted array |
| The same under mismatch, 5 seeds a corner | 2 LSB | 0.625 LSB | tt, seed 4 | 1.375 LSB | transistors, extracted array |
| Comparator resolves +/-0.49 mV after the strobe | 40 us | 6.0 us | ss (4.6 us tt, 3.3 us ff) | 34.0 us | schematic, inputs on the extracted array |
| Comparator offset at 3 sigma, 30 seeds | +/-6 mV | -2.6 / +2.9 mV | tt | 3.1 mV | schematic, inputs on the extracted array |
| Top-plate droop over one conversion, 70 C | 0.25 LSB | 0.0023 LSB | ff | 0.248 LSB | extracted array with the schematic switch and comparator |
| Bias within 5 % after a 100 us supply ramp | 2 ms | 0.090 ms | ss | 1.91 ms | schematic |
| Total power at 1.2 V, 27 C, 1 kS/s, logic as kit cells | 500 nW (stretch 250 nW) | 126 nW | tt | 374 nW (stretch 124 nW) | transistors, extracted array |
| DNL from a code-density ramp | 0.5 LSB | 0.12 LSB | ff (0.10 tt, 0.11 ss) | 0.38 LSB | model |
| INL from a code-density ramp, stretch | 0.25 LSB | 0.15 LSB | ff (0.13 tt, 0.12 ss) | 0.10 LSB | model |
| Model against transistors on the eight inputs | 1 LSB | 0 LSB | tt, ss, ff | 1 LSB | model and transistors, extracted array |
| Logic bench failures | 0 | 0 (468 conversions) | | | RTL around the model, Icarus |
| Unknown outputs after reset | 0 | 0 | | | RTL, Icarus |
| Routing violations | 0 | 0 | | | stock OpenROAD flow, sky130hd |
| Worst setup slack, 5 % derate | 0 ns | 49993 ns | slow Liberty | 49993 ns | routed logic, OpenSTA |
| Worst hold slack, 5 % derate | 0 ns | 0.209 ns | fast Liberty | 0.209 ns | routed logic, OpenSTA |
| Top-plate capacitance besides the bottom plates (the plan's budget, not a row of the specification) | 250 fF | 221 fF | ff (219 tt, 217 ss) | 29 fF | extracted array with the schematic comparator and switch |

The last row is our own, taken from the plan's budget, so that at least 88 % of each step reaches the comparator at ff (0.900 is reached). No Liberty below 1.28 V ships for sky130_fd_sc_hd, so the slow timing corner is ss at 1.28 V and -40 C, the lowest that does. The fast one is ff at 1.95 V and -40 C.

The DNL and INL rows are read from 20480 conversions of a ramp from 2 LSB below zero to 2 LSB above full scale, at least 69 hits a code, with noise on. One run outside CI took the same tt parameters with the comparator noise and kT/C set to zero. It read 0.086 LSB of DNL at code 127, the step error of the 127/128 carry in the extracted array, and 0.044 LSB of INL. The rest of the DNL shown comes from the noise of the record.

## Noise

The transistors are silent in transient, so noise is an estimate. The comparator's input noise comes from `.noise` on the pair and its tail with both arrays in place, integrated over the time that the pair's current integrates on the latch nodes after the strobe. The model adds it at each decision and draws the kT/C of both arrays once a conversion.

| Figure | tt | ss | ff |
|---|---|---|---|
| Comparator input noise density, white part (estimate) | 194 nV/rtHz | 198 nV/rtHz | 193 nV/rtHz |
| Integration time after the strobe | 2.5 us | 3.0 us | 2.0 us |
| Comparator noise at each decision (estimate) | 86 uV rms | 80 uV rms | 98 uV rms |
| kT/C of both arrays, once a conversion | 56 uV rms | 49 uV rms | 65 uV rms |
| Both together, in top-plate LSB | 0.12 LSB rms | 0.10 LSB rms | 0.13 LSB rms |

With the pair at 12/5 um, before it was shortened, the flicker corner lay near 80 Hz and added under 1 % to the variance (one run outside CI). It was not taken again for 12/4 um.

## Curves

The plots are made by `doc/datasheet_plots.py` (`make datasheet`) from the folders of the CI run named above. DNL and INL come from the model, the comparator's decisions from the schematic with its inputs held on the extracted array, the bias start-up from the schematic, and the conversion trace from the whole ADC on transistors with the extracted array (adc_dc at tt).

![DNL and INL from the model](datasheet_linearity.png)

![Comparator decisions at +/-0.49 mV](datasheet_comparator.png)

![Bias start-up](datasheet_bias_startup.png)

![One conversion](datasheet_conversion.png)

![Capacitor array](capdac_layout.png)
