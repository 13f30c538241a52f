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

Each row is judged by `signoff run signoff/lastbit.toml` at three corners: tt (1.2 V, 27 C), ss (1.1 V, 0 C, res and cap high) and ff (1.3 V, 70 C, res and cap low). Rows on transistors simulate the extracted capacitor array with the other analog blocks as schematics. Model rows run the real-number model with parameters taken from those blocks at the same corner.

RESULTS_TABLE

## Noise

The transistors are silent in transient, so noise is an estimate. The comparator's input noise comes from `.noise` on the pair and its tail with both arrays in place, integrated over the time that the pair's current integrates on the latch nodes after the strobe. The model adds it at each decision and draws the kT/C of both arrays once a conversion.

NOISE_TABLE

## Curves

The plots are made by `doc/datasheet_plots.py` from the run folders of the CI run named below.

![DNL and INL from the model](datasheet_linearity.png)

![Comparator decisions at +/-0.49 mV](datasheet_comparator.png)

![Bias start-up](datasheet_bias_startup.png)

![One conversion](datasheet_conversion.png)

![Capacitor array](capdac_layout.png)
