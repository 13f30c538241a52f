# lastbit datasheet

lastbit is an 8-bit, 1 kS/s charge-redistribution SAR ADC for the sensing channel of an implantable cardiac monitor, in SKY130. It converts 0 to 250 mV against a 250 mV reference from one 10 kHz clock, runs from 1.1 to 1.3 V over 0 to 70 C, and draws about 127 nW at 1.2 V and 27 C. A binary-weighted array of 256 MIM units samples the input on its bottom plates and is its own DAC. One latched comparator decides each bit against a second, equal array held at vcm, and the conversion logic is synthesised on sky130_fd_sc_hd.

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

Every figure on this page, except where it names another command, comes from the clean-clone run of `.ci/run` that the README records under CI. Each row is judged by `signoff run signoff/lastbit.toml` at three corners: tt (1.2 V, 27 C), ss (1.1 V, 0 C, res and cap high) and ff (1.3 V, 70 C, res and cap low). Rows on transistors simulate the analog core as drawn, extracted flat (capacitance only) with the wiring between its leaves, wherever the bench instantiates adc_analog. Benches that place a leaf alone (comp_resolve, bias_startup) simulate that leaf's own extraction. Model rows run the real-number model with parameters taken from the extracted core at the same corner and seed.

| Row | Limit | Result | Worst at | Margin | From |
|---|---|---|---|---|---|
| Codes wrong at eight code centres (16 to 240 with 127/128), typical | 0 | 0 | tt | exact | transistors, extracted core |
| Largest error after mean removal, every corner | 2 LSB | 0 LSB | tt, ss, ff | 2 LSB | transistors, extracted core |
| The same under mismatch, 5 seeds a corner | 2 LSB | 0.875 LSB | tt seeds 1 and 4, ss seed 1 (0.5 LSB ff seed 4, 0 LSB in every other seed) | 1.125 LSB | transistors, extracted core |
| Comparator resolves +/-0.49 mV after the strobe | 40 us | 6.61 us | ss (4.86 us tt, 3.47 us ff) | 33.4 us | extracted comparator, inputs held on the extracted arrays and switches |
| Comparator offset at 3 sigma, 30 seeds, at the MSB decision of a conversion | +/-6 mV | -3.55 / +2.88 mV | tt | 2.45 mV | extracted core |
| Top-plate droop over one conversion, 70 C | 0.25 LSB | 0.0037 LSB | ff | 0.246 LSB | extracted core |
| Bias within 5 % after a 100 us supply ramp | 2 ms | 0.091 ms | ss (0.077 tt, 0.070 ff) | 1.91 ms | extracted bias |
| Total power at 1.2 V, 27 C, 1 kS/s, logic as kit cells | 500 nW (stretch 250 nW) | 127.0 nW | tt | 373 nW (stretch 123 nW) | extracted core, logic from the kit cells' SPICE |
| DNL from a code-density ramp | 0.5 LSB | 0.14 LSB | ff (0.10 tt, 0.10 ss) | 0.36 LSB | model |
| INL from a code-density ramp, stretch | 0.25 LSB | 0.15 LSB | ff (0.13 tt, 0.12 ss) | 0.10 LSB | model |
| Model against transistors, codes of the eight inputs | 1 LSB | 0 LSB | tt, ss, ff | 1 LSB | model and transistors, extracted core |
| Logic bench failures | 0 | 0 (468 conversions) | | | RTL around the model, Icarus |
| Unknown outputs after reset | 0 | 0 | | | RTL, Icarus |
| Routing violations | 0 | 0 | | | stock OpenROAD flow, sky130hd |
| Worst setup slack, 5 % derate | 0 ns | 49993 ns | slow Liberty | 49993 ns | routed logic, OpenSTA |
| Worst hold slack, 5 % derate | 0 ns | 0.209 ns | fast Liberty | 0.209 ns | routed logic, OpenSTA |
| Top-plate droop at ff, 1.1 V, 70 C, mean + 3 sigma of 30 seeds (the switch's own configuration) | 0.25 LSB | 0.0061 LSB | ff, 1.1 V | 0.244 LSB | extracted switch, the other leaves as schematics |
| Wrong decisions with the top plate at vcm -/+ 0.12 V (ours) | 0 | 0 | tt, ss, ff | | extracted comparator |
| Top-plate droop at ff, 1.1 V, 70 C, nominal draw (ours) | 0.25 LSB | 0.0061 LSB | ff, 1.1 V | 0.244 LSB | extracted core |
| Top-plate capacitance besides the bottom plates (ours) | 250 fF | 235.5 fF | ff (233.7 tt, 232.5 ss) | 14.5 fF | extracted core |
| Residue difference, model replaying the transistors' decisions, 14 inputs (ours) | 0.1 LSB | 0.045 LSB | tt | 0.055 LSB | model and transistors, extracted core |
| The same under mismatch, 3 seeds (ours) | 0.1 LSB | 0.058 LSB | tt, seed 2 (0.036 seed 1, 0.044 seed 3) | 0.042 LSB | model and transistors, extracted core |
| Codes of the eight inputs under mismatch, 3 seeds (ours) | 1 LSB | 1 LSB | tt, every seed | 0 | model and transistors, extracted core |
| Largest difference of a digital net's coupling to top and to ref (ours, the core's configuration) | 0.1 fF | 0.0025 fF | strobe | 0.0975 fF | extracted core |

Each drawn leaf's own configuration holds its row on its extraction alone, with the other leaves as schematics in the deck: comparator_resolve and the swing row (6.61 us at ss, no wrong decision), dc_codes_typical on the drawn bottom-plate switch (0 codes wrong), bias_startup on the drawn bias (0.091 ms at ss) and the droop on the drawn array (0.0024 LSB at ff). The core's configuration holds dc_codes_typical on the extracted core (0 codes wrong) and the coupling row.

The rows marked "ours" are not in the specification. They hold what the specification's rows rest on:

- The top-plate capacitance besides the bottom plates is held to 250 fF, so that at least 88 % of each step reaches the comparator at ff and the smallest step keeps about 0.9 mV.
- The swing row checks the comparator's decisions with the top plate 0.12 V either side of ref, beyond the largest excursion of the MSB trial (about 0.115 V).
- The droop row at 1.1 V holds the specification's droop limit at the lowest supply, where the off top-plate switch leaks most, at the nominal draw. The switch's own configuration judges the same case under 30 mismatch seeds.
- The codes row under mismatch compares the noisy model with the transistors. Each seed's offset puts some code centre within a few tenths of an LSB of a transition, where the model's noise moves the code by one, so the row sits at its bound. The noiseless model and the transistors agree at all 14 inputs in every seed.
- The residue rows compare top - ref before each strobe on transistors and in the model, within 8 LSB of the decision, over 14 inputs, at nominal and on three mismatch seeds. The model replays the transistors' decisions, so both sides try the same pattern at every strobe. The bound of 0.1 LSB sits above the transistors' own solver error, kickback and injection (about 0.004 LSB each) and the model's constant top-plate parasitic (up to 0.05 LSB near the decision), and below the 0.14 LSB that an MSB weight 0.2 unit off leaves.

No Liberty below 1.28 V ships for sky130_fd_sc_hd, so the slow timing corner is ss at 1.28 V and -40 C, the lowest that does. The fast one is ff at 1.95 V and -40 C.

## Offset under mismatch

The comparator's offset moves every code by the same amount, so it shows as an offset error of the whole ADC and mean removal takes it out of the error rows. The ADC's own offset error, the mean of code less expected code over the eight inputs of adc_dc, reads as follows under the five mismatch seeds of each corner (transistors, extracted core):

| Seed | tt | ss | ff | comp_offset at tt |
|---|---|---|---|---|
| 1 | +0.875 LSB | +0.875 LSB | +1.0 LSB | +0.48 mV |
| 2 | +1.0 LSB | +1.0 LSB | +1.0 LSB | +0.55 mV |
| 3 | 0 | 0 | 0 | -0.25 mV |
| 4 | -1.125 LSB | -1.0 LSB | -1.5 LSB | -1.29 mV |
| 5 | 0 | 0 | 0 | -0.21 mV |

Where a figure is not a whole LSB, the trip point puts some inputs within a small part of an LSB of their transitions, so one or more codes move one step further than the others. The mean of the five seeds is +0.15 LSB and their sigma 0.85 LSB at tt. The core's flat extraction orders its devices otherwise than the hierarchical netlist of the release before, so each seed draws other values than it did there.

The comparator_offset row searches the trip point at the MSB decision of a conversion, on the same adc_analog and therefore the same draws as adc_dc. Its 30 samples give a mean of -0.33 mV and a sigma of 1.07 mV. Nearly all of it is the input pair's threshold mismatch, as the design notes show. At the nominal draw the extracted core's comparator trips at +5.1 uV (top - ref, model_linearity's characterisation at tt), against +6.9 uV for the schematic, within one search step of 11.7 uV.

## Droop under mismatch

The off top-plate switch leaks most at ff, 70 C and the lowest supply, where its pfet has the least reverse gate bias, and its leakage follows that pfet's threshold draw. The droop deck holds the cycle-1 pattern for 1 ms at vin = 0 and then at vin = 250 mV on one adc_analog and prints the larger drift in top-plate LSB.

| Case at ff, 70 C | droop_lsb | Run |
|---|---|---|
| 1.1 V, 30 mismatch seeds, extracted switch with the other leaves as schematics | mean 0.0030, sigma 0.0010, worst 0.0051 (seed 16), mean + 3 sigma 0.0061 | CI, tpswitch's top_plate_droop |
| 1.1 V, nominal draw, extracted core | 0.0061 (drifts -0.0061 / +0.0009 LSB) | CI, top_plate_droop_low_supply |
| 1.3 V, nominal draw, extracted core | 0.0037 (drifts -0.0037 / +0.0016 LSB) | CI, top_plate_droop |

The worst droop is about 40 times below the specification's 0.25 LSB. These figures lie within a few thousandths of an LSB of the deck's own solver error, so their order between cases means little. With the switch at its earlier sizes (both devices 0.42/0.35 um) the same 30 seeds read 0.275 LSB at mean + 3 sigma, in one run of the switch's configuration outside CI. The design notes give the sizes tried.

## Linearity and the model

DNL and INL come from 20480 conversions of a ramp through the real-number model, from 2 LSB below zero to 2 LSB above full scale, at least 68 hits a code, with noise on. The model (`model/adc_model.sv`) converts with the same RTL as the transistors. At each trial it takes

    top - ref = (sum of w_k * v_bot_k - vin_sampled * sum of w_k) / (C_array + C_parasitic) + v_droop + v_ktc

and decides comp = 1 when top - ref plus the comparator's noise lies below the comparator's trip point. vin is sampled when track falls, the droop follows d(top - ref)/dt = -droop_rate * (top - ref), and the kT/C of both arrays is drawn once a conversion. Each of model_linearity and model_match characterises the blocks at its own corner and seed through `model/characterise.py`, which runs the project's own decks: the weights through adc_analog (weights), the trip point at the MSB decision of a conversion (comp_offset), the droop rate fitted through zero to the two signed drifts (droop), and the comparator's noise from `.noise` (comp_noise, an estimate).

| Parameter (model_linearity's characterisation) | tt | ss | ff |
|---|---|---|---|
| Array, sum of the nine weights | 2437.0 fF | 2947.5 fF | 1994.6 fF |
| Top plate besides the bottom plates | 233.7 fF | 232.5 fF | 235.5 fF |
| Trip point, top - ref | +5.1 uV | +10.0 uV | +4.4 uV |
| Signed drifts at vin = 0 and 250 mV over the 1 ms hold | -0.0011 / +0.0022 LSB | +0.0004 / +0.0013 LSB | -0.0037 / +0.0016 LSB |
| Droop rate | 0.013 /s | 0.004 /s | 0.021 /s |
| Comparator noise a decision (.noise estimate) | 95 uV rms | 89 uV rms | 107 uV rms |
| kT/C of both arrays | 56 uV rms | 49 uV rms | 65 uV rms |

The drifts lie near the solver's error at the deck's settings, so the droop term moves no code at these corners. The weights bench's 127/128 step error (below) is the DNL that the array itself leaves at code 127. The rest of the DNL shown comes from the noise of the record.

model_match converts 14 inputs on transistors and in the model at every corner: the eight code centres, whose codes the model_agreement row compares, and inputs a quarter LSB either side of the 63/64, 127/128 and 191/192 carries. At tt it also compares top - ref before each of the 112 strobes, with the model's noise and kT/C off and the model replaying the transistors' decisions, in top-plate LSB taken from the transistors' own first-trial slope.

| Figure (model_match at tt) | Nominal | Seeds 1 to 3 |
|---|---|---|
| residue_diff_lsb, strobes within 8 LSB of the decision | 0.045 LSB | 0.036 to 0.058 LSB |
| The same over every strobe (printed, not judged) | 0.24 LSB | 0.23 to 0.24 LSB |
| Codes, 14 inputs, model on its own decisions against transistors | equal | one code apart at two to four inputs in every seed, by the noisy or the noiseless model |
| top_ratio, weights deck against conversions | 0.9125 / 0.9104 | moves alike in both, within 1e-5 |

Under these three seeds the transistors' own decisions put the trip point within a bracket of 50 to 170 uV, or, in seed 1, at two values 26 uV apart in one conversion, so no single trip point fits every decision there. The noiseless model decides the other way where a residue falls between its trip point (comp_offset's) and the transistors' decisions, and the noisy model also where its noise reaches. The design notes trace it ("Model residues under mismatch on the extracted core").

## ENOB and end errors

We convert a coherent sine in two ways:

- Through the model, model_linearity converts 4096 samples that hold 397 cycles (a prime, so every sample falls on its own phase), from 6 to 250 LSB, right after its ramp and with the same characterisation and seeded noise. CI runs it at tt, ss and ff.
- On transistors, `make enob` converts 128 samples that hold 13 cycles at tt, in 16 runs of the adc_sine deck that convert 8 consecutive samples each. Run N starts its source, a real sine, at the phase of sample 8N at the instant track first falls, so the input moves during sampling as it does in use. `scripts/sine_record.py` joins the 16 runs' codes in order and fails if any run printed none.

`scripts/spectrum.py` takes SINAD from every bin but DC and the tone, and ENOB as (SINAD - 1.76 dB) / 6.02 dB, with no correction to full scale. Both sines sit at -0.42 dBFS, where an ideal 8-bit quantiser reads 7.91 bits on the 4096 samples and 8.03 bits on the 128. A record that is short, not coherent or not made of codes fails with an error.

Offset error and full-scale error follow the published design's definitions: the first transition (code 0 to 1) against its ideal place at 1 LSB, and the last (254 to 255) against 255 LSB, in LSB of vref / 256. Both transitions are placed from the ramp's hit counts, so the ramp's step of 0.0127 LSB sets their resolution.

| Figure | tt | ss | ff | From |
|---|---|---|---|---|
| ENOB, 4096 samples | 7.78 bits | 7.80 bits | 7.74 bits | model |
| SINAD, 4096 samples | 48.58 dB | 48.71 dB | 48.38 dB | model |
| ENOB, 128 samples | 8.02 bits (SINAD 50.02 dB) | | | transistors, extracted core |
| Offset error | -0.029 LSB | -0.042 LSB | -0.029 LSB | model |
| Full-scale error | -0.060 LSB | -0.060 LSB | -0.060 LSB | model |
| Missing codes, 20480 conversions | 0 | 0 | 0 | model |

The model's figures come from model_linearity in the CI run, on the extracted core. The sine adds about 3 s to each run. Both end errors are placed to the ramp's step of 0.0127 LSB, and the full-scale error reads the same at every corner because the last transition falls on the same ramp step.

The transistor figure comes from `make enob ENOB_JOBS=6` on commit b13b94f. It runs `signoff sim signoff/enob/sine.toml adc_sine --corner tt --at part=0,1,...,15 -j 6 --samples 0` and then the joining script, on the whole ADC with every analog block as transistors, namely the drawn core extracted flat with the wiring between its leaves, and the logic as RTL through d_cosim, as adc_dc does. It took 3 min 30 s with six runs at a time, each run about 70 s. All 16 runs saw track reach vdd and ready come 8 times, and printed their 8 codes. No run failed. The codes, in sampling order:

    128 200 244 242 195 121  50   9  15  65 140 209 247 238 185 110
     41   7  20  75 151 218 249 232 174  98  33   6  26  86 163 225
    249 225 163  86  26   6  33  98 174 232 249 218 151  75  20   7
     41 110 185 238 247 209 140  65  15   9  50 121 195 242 244 200
    128  55  11  13  60 134 205 246 240 190 116  46   8  17  70 145
    214 248 235 180 104  37   6  23  81 157 222 249 229 169  92  30
      6  30  92 169 229 249 222 157  81  23   6  37 104 180 235 248
    214 145  70  17   8  46 115 190 240 246 205 134  60  13  11  55

Notes on these figures:

- The transistors are silent in transient, so their record holds quantisation and the converter's static errors only. 119 of the 128 codes equal an ideal quantiser's, and the 9 that differ by one belong to inputs within 0.05 LSB of a transition. The 8.02 bits lie within the 8.03 bits that an ideal quantiser reads on the same 128 samples, so a record of this length shows no loss that it can resolve.
- The model adds the comparator's noise estimate and the kT/C of both arrays (0.123 LSB rms at tt, see Noise) to the 0.289 LSB rms of quantisation, which takes the ideal 7.91 bits down to the 7.78 read at tt.
- Both end errors are at the nominal draw. Under mismatch the comparator's offset moves every code by up to one LSB (see Offset under mismatch), which adds to the offset error and the full-scale error alike.

## Beside the published design

lastbit carries the converter of "An Ultra-Low Power Charge Redistribution Successive Approximation Register A/D Converter for Biomedical Applications" (S. Koppa, M. Mohandesi, E. John, Journal of Low Power Electronics, 2016). Its summary figures come from HSPICE simulation of its 180 nm design at 1 V and are typed in below from its Table VII and Table VIII, beside ours. The published offset and full-scale errors are defined in its section 4 as ours are above.

| Figure | Published | lastbit | From (ours) |
|---|---|---|---|
| Offset error | -0.01626 LSB (Table VII) | -0.029 LSB tt, -0.042 LSB ss, -0.029 LSB ff | model |
| Full-scale error | 0.664 LSB (Table VII) | -0.060 LSB at every corner | model |
| Missing codes | does not occur (Table VII) | 0 at every corner | model |
| DNL and INL | below 0.038 and 0.218 LSB (Table VII) | 0.14 and 0.15 LSB (ff) | model |
| ENOB, 4096-sample sine | not given | 7.78 bits tt, 7.80 bits ss, 7.74 bits ff | model |
| ENOB, 128-sample sine | not given | 8.02 bits tt | transistors, extracted core (`make enob`) |
| Power | 250.44 nW (Table VII) | 127.0 nW tt | extracted core, logic as kit cells (CI run) |
| Figure of merit, P / (2^ENOB fs) | 97.6 fJ a conversion step (Table VIII) | 491 fJ with the transistors' ENOB, 579 fJ with the model's, tt | power row and ENOB at tt |
| Area | 6600 um2, 120 x 55 um (Table VIII, section 4) | 40000 um2, 250.0 x 160.0 um, the analog core without the logic | `layout/adc_analog.tcl` |

Our figure of merit takes the power row at tt and 1 kS/s: 127.0 nW / (2^8.02 x 1 kS/s) = 491 fJ, and 127.0 nW / (2^7.78 x 1 kS/s) = 579 fJ. Our area is the analog core's alone, and the logic's standard cells come on top of it. Most of it is the two MIM arrays (14702 um2 together) and the bias (4135 um2, most of it its 24-strip resistor). The published design takes its 75 nA from a current source that it does not describe.

The published figure of merit does not follow from the published power and resolution by the same formula. The paper gives no ENOB, so the formula takes its 8 bits: 250.44 nW / (2^8 x 1 kS/s) = 978 fJ, ten times the 97.6 fJ printed. Table VIII lists the sampling rate as 10 kS/s, against the 1 kS/s of Table VII and section 4, and at 10 kS/s the formula gives 97.8 fJ, which is still not 97.6 fJ. At 1 kS/s, 97.6 fJ would take an ENOB of 11.3 bits.

## Analog core

adc_analog, the switch array, both capacitor arrays, both top-plate switches, the comparator and the bias, is one macro of 250.0 x 160.0 um (40000 um2), drawn by `layout/adc_analog.tcl` from the five drawn leaves. Magic writes its LEF (`build/layout/adc_analog.lef`, CLASS BLOCK, origin at the lower-left corner). vdd and vss each form a ring just inside the edge (vss outer), on met3 along the north and south sides and on met4 along the east and west sides, so a user can reach either supply on any side. Every pin is labelled at the cell's edge and is 0.4 um deep there.

| Pin | Direction | Layer | Side | Place (um from the lower-left corner) | Width |
|---|---|---|---|---|---|
| vin | analog in | met4 | north | x = 219.51 | 0.6 um |
| vref | analog in | met4 | north | x = 221.09 | 0.6 um |
| vcm | analog in | met4 | north | x = 98.00 | 0.4 um |
| sample | in | met4 | north | x = 243.00 | 0.6 um |
| track | in | met4 | north | x = 106.00 | 0.4 um |
| strobe | in | met4 | north | x = 112.00 | 0.4 um |
| comp | out | met4 | north | x = 115.00 | 0.4 um |
| dac7 to dac0 | in | met3 | east | y = 146.32, 134.46, 122.60, 110.74, 98.88, 87.02, 75.16, 63.30 | 0.34 um |
| vdd | supply | met4 | north | x = 72.00, over the inner ring | 2.0 um |
| vss | supply | met3 | north | x = 62.00, on the outer ring | 2.0 um |

The sample, track, strobe and dac inputs see the gates of their switches and the comparator's transfer gates, and comp is driven by the comparator's NOR latch. The leaves take 22258 um2 of the core: two capdacs of 7351 um2, nine bpswitches of 227.1 um2, the bias of 4135 um2, the comparator of 1296 um2 and two tpswitches of 40.5 um2. The rest is the routing channels beside the comparator, the rings, and the strip under the reference array beside the bias, which the bias's 120 um length leaves free.

| Check or figure | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS against spice/adc_analog.spice with the five leaf netlists (Magic and Netgen) | 919 devices and 17 ports match |
| LEF against the layout | 17 pins, 250 by 160 um, no metal outside a PIN or OBS |
| Extracted wiring, leaves included | 1681 fF |

### Wiring between the leaves

The extraction gives every digital net's coupling to top and to ref. A difference dC between the two leaves dC x vdd of charge on one floating plate each time the net swings, which is dC x vdd x 256 / (vref x C_bits) top-plate LSB. `scripts/coupling.py` prints these figures from the extracted core, and the configuration of the core holds the largest difference to 0.1 fF (ours).

| Net | To top | To ref | Difference | Effect |
|---|---|---|---|---|
| comp | 0 | 0.0018 fF | -0.0018 fF | 0.0009 LSB |
| strobe | 0.0025 fF | 0 | +0.0025 fF | 0.0013 LSB |
| track | 0.2932 fF | 0.2931 fF | +0.00001 fF | under 0.0001 LSB |
| sample, dac7 to dac0 | 0 | 0 | 0 | 0 |

track couples to both plates alike through the switches' own gates, and every other digital net stays more than 4.5 um from both. The top plate carries 64.6 fF of wiring besides its bottom plates, 53.6 fF of it to vss (the array's own straps and dummies, 47.6 fF, and the routes), and ref carries 10.9 fF besides vss, whose bottom plates are vss. The pair's gate and the switches' junctions are device capacitance and are not in these figures. With them the top plate carries the top_plate_parasitic row's figure.

## Drawn leaves

Every leaf is drawn in Magic and checked in its own configuration. The transistor rows simulate the leaves inside the extracted core, and a bench that places a leaf alone simulates that leaf's own extraction (capacitance only).

| Leaf | DRC, KLayout deck and Magic's full rules | LVS (Magic and Netgen) | Area | Extracted wiring |
|---|---|---|---|---|
| capdac | no violation | 324 devices and 11 ports match | 7351 um2 | 665.7 fF |
| comparator | no violation | 27 devices and 7 ports match | 1296 um2 | 139.5 fF |
| tpswitch | no violation | 4 devices and 5 ports match | 40.5 um2 | 8.3 fF |
| bpswitch | no violation | 22 devices and 7 ports match | 227.1 um2 | 50.1 fF |
| bias | no violation | 38 devices and 3 ports match | 4135 um2 | 103.2 fF |

The comparator's drains d1 and d2 extract to 8.85 and 8.87 fF and its latch nodes x1 and x2 to 13.05 and 13.04 fF, and the drawn switch's top node holds 1.0 fF.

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
| Top-plate capacitance besides the bottom plates, comparator and routes included | 233.7 fF | 232.5 fF | 235.5 fF |
| Of that, the array's own straps and wiring | 47.6 fF | 47.6 fF | 47.6 fF |
| Share of each step that reaches the comparator (top_ratio) | 0.913 | 0.927 | 0.894 |

Nearly all of the top-plate load outside the array is the comparator's input gate, its drawn input line (14.7 fF) and the core's route to the array's bar (about 2.3 fF).

## Conversion logic

The logic bench (`benches/logic_bench.sv`) runs the RTL around the model with ideal weights, no trip point, droop or comparator noise, and kT/C at 27 C. It converts every code centre, both ends and inputs beyond them, and the 127/128 carry in both directions, checking each code and the cycle sequence. Its reset test holds rst_n low from time zero with the clock running, watches every output for unknowns, and then releases rst_n at ten phases of the clock (0, +/-0.5, +/-1, +1.5 and +/-10 ns and +/-25 us around the rising and falling edges), each followed by a checked first conversion. Icarus models no recovery window, so the test shows that every register leaves reset on the same edge at every phase, not the split release itself.

The flow script (`syn/logic_flow.py`) runs the stock OpenROAD flow on sky130hd with CORNERS = slow fast and a hold margin, then times the routed netlist with OpenSTA at the slow and the fast Liberty in turn with a 5 % derate. The stock flow replaces the RTL's clock buffer with its own clock tree, so the routed netlist is not the Yosys netlist that the power bench simulates.

## Noise

The transistors are silent in transient, so noise is an estimate. The comparator's input noise comes from `.noise` on the schematic core (spice/adc_analog.spice with the five schematic leaves), with the pair's and the tail's own contributions referred to the input by the gain from top - ref to the pair's drains. It is integrated over the time that the pair's current integrates on the latch nodes after the strobe. The model adds it at each decision and draws the kT/C of both arrays once a conversion.

| Figure | tt | ss | ff |
|---|---|---|---|
| Comparator input noise density at 1 kHz and 100 kHz (estimate) | 202 / 199 nV/rtHz | 206 / 203 nV/rtHz | 203 / 199 nV/rtHz |
| Integration time after the strobe | 2.2 us | 2.6 us | 1.7 us |
| Comparator noise at each decision (estimate) | 95 uV rms | 89 uV rms | 107 uV rms |
| kT/C of both arrays, once a conversion | 56 uV rms | 49 uV rms | 65 uV rms |
| Both together, in top-plate LSB | 0.123 LSB rms | 0.112 LSB rms | 0.143 LSB rms |

The variance is the density weighted by the integration window's sinc squared, from 1 Hz up, so the pair's flicker noise is in it. The noise terms name the pair's and tail's devices, which the flat extraction of the core renames, so the estimate takes the schematic core, whose mismatch draws are its own. Wiring adds no noise, and the drawn latch nodes are heavier than the schematic's, which lengthens the integration and lowers the noise, so the estimate errs high.

## Curves

The plots are made by `doc/datasheet_plots.py` (`make datasheet`) from the run folders of the CI run named above. DNL and INL come from the model, the comparator's decisions from the extracted comparator with its inputs held on the extracted arrays and switches, the bias start-up from the extracted bias, and the conversion trace from the whole ADC on transistors with the core extracted (adc_dc at tt). The layout pictures are made by `doc/layout_plot.py` (`make layout-plots`).

![DNL and INL from the model](datasheet_linearity.png)

![Comparator decisions at +/-0.49 mV](datasheet_comparator.png)

![Bias start-up](datasheet_bias_startup.png)

![One conversion](datasheet_conversion.png)

![Analog core](adc_analog_layout.png)

![Capacitor array](capdac_layout.png)

![Comparator](comparator_layout.png)

![Top-plate switch](tpswitch_layout.png) ![Bottom-plate switch](bpswitch_layout.png)

![Bias](bias_layout.png)
