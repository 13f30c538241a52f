# Crossings

The slow and fast sign-off corners each tie a process to one end of the supply and temperature ranges (ss at 1.1 V and 0 C, ff at 1.3 V and 70 C) and move the passives with the transistors. Before the corners count as closed, we run each block's shortest bench once at the crossings that the specification's ranges allow:

- ss, 1.1 V, 0 C, res and cap high (the ss corner itself)
- ff, 1.1 V, 70 C, res and cap low
- ss, 1.3 V, 70 C, res and cap high
- ss, 1.1 V, 0 C, res and cap low
- ff, 1.1 V, 70 C, res and cap high

The last two set the passives against the transistors. Low MIM capacitance meets the slowest switch and the weakest pair, and high capacitance holds the most charge against the fastest leakage at low supply.

## Running the crossings

`make -j4 crossings` runs bias_startup, comp_resolve, droop and adc_dc at every crossing without mismatch (`signoff sim` with `--samples 0`). The configuration is `signoff/crossings/corners.toml`, which includes `signoff/lastbit.toml` and adds only the two corners whose passives go against the transistors. It therefore simulates the same cells, netlists, [spice] options and decks, and follows a layout key as soon as one is given in `signoff/lastbit.toml`. CI does not read it, because `make check` takes only the configurations directly in `signoff/`.

Each bench runs its five crossings in turn, so no more than four simulations run at once, and a plain `make crossings` runs all twenty one after another. Every crossing has its own run folder and log in `build/crossings/` (for example `build/crossings/droop-ff_passives_high-1.1V-70C.log`), and the log ends with every figure that the deck printed. The target carries on through all crossings and fails at the end if signoff failed any run. The whole set takes about 9 minutes, most of it adc_dc at about 100 s a run.

## Schematic

The figures below come from `make -j4 crossings` on 2026-12-25, before the array was drawn, on the schematic (xschem netlists with estimated wire loads) with reltol = 1e-4 and gmin = 1e-15. The adc_dc row was taken again by `make crossings-adc_dc` later the same day on the same netlists, and gave the same figures. Every row is met at every crossing.

| Bench and figures | Limit | ss, 1.1 V, 0 C | ff, 1.1 V, 70 C | ss, 1.3 V, 70 C | ss, 1.1 V, 0 C, passives low | ff, 1.1 V, 70 C, passives high | Met |
|---|---|---|---|---|---|---|---|
| bias_startup, t_settle_ms | 2 ms | 0.090 | 0.082 | 0.070 | 0.087 | 0.079 | yes |
| comp_resolve, t_resolve_us (tail_vds_low_mv / tail_vds_high_mv) | 40 us | 6.32 (147 / 247) | 3.81 (213 / 313) | 4.44 (190 / 290) | 4.98 (139 / 238) | 4.88 (223 / 323) | yes |
| droop, droop_lsb (top_ratio) | 0.25 LSB | 0.013 (0.919) | 0.081 (0.881) | 0.019 (0.919) | 0.020 (0.881) | 0.095 (0.919) | yes |
| adc_dc, codes_wrong / error_lsb | 2 LSB error, exact codes at tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | yes |

What the crossings show:

- The slowest decision is at the ss corner (6.32 us, 147 mV on the tail). With res low the bias runs the tail at 80 nA instead of 60 nA, so the same transistors decide in 4.98 us but leave the tail its least headroom, 139 mV with the top plate at the low end of its swing. The kickback left after reset is 16.8 uV there against 1.2 to 5.4 uV elsewhere, under 0.02 LSB.
- Droop is largest at ff, 1.1 V, 70 C, with 0.081 LSB at cap low and 0.095 LSB at cap high. Both come from the vin = 0 case, where the held top plate sits 106 to 112 mV above ref and drifts towards it. The same deck at the ff corner itself (1.3 V, 70 C) reads 0.026 LSB in a separate run of the same day (`signoff sim signoff/crossings/corners.toml droop --corner ff --samples 0`). The droop row is therefore at its worst at low supply, still 2.6 times inside its limit. We have not traced which device carries the extra leakage at 1.1 V.
- The share of each DAC step that reaches the comparator (top_ratio) follows the MIM capacitance, 0.881 at cap low and 0.919 at cap high. Its lowest value, at ss with passives low, equals that of the ff corner and sits at the 88 % that the top-plate parasitic budget is set for.
- The bias settles within 0.07 to 0.09 ms everywhere. The tail replica carries 59.6 nA at the ss corner and 96.9 nA at ff, 1.1 V, 70 C.
- adc_dc returns all eight codes exactly at every crossing, with track reaching vdd and ready in every conversion.

## Extracted array

The figures below come from `make -j4 crossings` on 2026-12-25 after the capacitor array took its layout key in `signoff/lastbit.toml`, so both arrays of adc_analog are the netlist that Magic extracted from `layout/capdac.tcl` (capacitance only). The other blocks are schematics, as in the sign-off configuration. Every row is met at every crossing.

| Bench and figures | Limit | ss, 1.1 V, 0 C | ff, 1.1 V, 70 C | ss, 1.3 V, 70 C | ss, 1.1 V, 0 C, passives low | ff, 1.1 V, 70 C, passives high | Met |
|---|---|---|---|---|---|---|---|
| bias_startup, t_settle_ms | 2 ms | 0.090 | 0.082 | 0.070 | 0.087 | 0.079 | yes |
| comp_resolve, t_resolve_us (tail_vds_low_mv / tail_vds_high_mv) | 40 us | 6.32 (147 / 247) | 3.81 (213 / 313) | 4.44 (190 / 290) | 4.98 (139 / 238) | 4.88 (223 / 323) | yes |
| droop, droop_lsb (top_ratio) | 0.25 LSB | 0.010 (0.919) | 0.073 (0.882) | 0.024 (0.919) | 0.016 (0.882) | 0.097 (0.919) | yes |
| adc_dc, codes_wrong / error_lsb | 2 LSB error, exact codes at tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | yes |

bias_startup has no array and reads as before. comp_resolve holds its inputs on the extracted array and reads the same as on the schematic to the digits shown, because the drawn array carries about the capacitance that the schematic's wire loads estimated. Droop again peaks at ff and 1.1 V, from the vin = 0 case (drift_low_lsb of -0.073 LSB at cap low and -0.097 LSB at cap high). The share of each step that reaches the comparator is 0.882 at cap low, against 0.881 on the schematic.

## Release 0.3 design

The figures below come from `make -j4 crossings` on 2026-12-25 after the changes of the third release: the comparator pair at 12/4 um, the reset synchroniser, which moves the first conversion two clock periods later, and the droop deck's hold at gear and reltol 1e-6. The array is extracted and the other blocks are schematics, as above. Every row is met at every crossing.

| Bench and figures | Limit | ss, 1.1 V, 0 C | ff, 1.1 V, 70 C | ss, 1.3 V, 70 C | ss, 1.1 V, 0 C, passives low | ff, 1.1 V, 70 C, passives high | Met |
|---|---|---|---|---|---|---|---|
| bias_startup, t_settle_ms | 2 ms | 0.090 | 0.082 | 0.070 | 0.087 | 0.079 | yes |
| comp_resolve, t_resolve_us (tail_vds_low_mv / tail_vds_high_mv) | 40 us | 6.01 (151 / 251) | 3.60 (219 / 319) | 4.27 (195 / 295) | 4.76 (143 / 243) | 4.60 (229 / 329) | yes |
| droop, droop_lsb (top_ratio) | 0.25 LSB | 0.001 (0.931) | 0.112 (0.900) | 0.001 (0.931) | 0.002 (0.900) | 0.092 (0.932) | yes |
| adc_dc, codes_wrong / error_lsb | 2 LSB error, exact codes at tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | yes |

What changed against the earlier tables:

- The shorter pair decides faster and leaves the tail a few millivolts more, 143 mV at its least (ss with passives low).
- With the hold converged, droop is negligible wherever the supply is 1.3 V or the temperature 0 C. At ff, 1.1 V and 70 C it reads 0.112 LSB at cap low and 0.092 LSB at cap high, and nearly all of it is the vin = 0 case (drift_low_lsb of -0.112, against +0.006 for vin = 250 mV). There the held top plate sits about 106 mV above vcm. The top-plate switch's pfet then has only 1.1 V - 0.66 V = 0.44 V of reverse gate bias, against 0.55 V when the plate sits below vcm and 0.64 V at 1.3 V, so its subthreshold leakage is largest. The earlier tables read 0.073 and 0.097 LSB there with the trapezoidal rule. The row is still more than twice inside its limit at this crossing, and the locked row runs only at 1.3 V.
- top_ratio is 0.900 at cap low, up from 0.882, because the pair's gate is smaller.

## Release 0.4 design

The figures below come from `make -j4 crossings` on 2026-12-25 after the changes of the fourth release, on the design of the clean-clone CI run that the README records. No leaf changed. The droop deck now holds vin = 0 and then vin = 250 mV on one adc_analog and solves with KLU, adc_dc solves with KLU, and comp_resolve's swing decisions are judged by a row of our own. The array is extracted and the other blocks are schematics. Every row is met at every crossing.

| Bench and figures | Limit | ss, 1.1 V, 0 C | ff, 1.1 V, 70 C | ss, 1.3 V, 70 C | ss, 1.1 V, 0 C, passives low | ff, 1.1 V, 70 C, passives high | Met |
|---|---|---|---|---|---|---|---|
| bias_startup, t_settle_ms | 2 ms | 0.090 | 0.082 | 0.070 | 0.087 | 0.079 | yes |
| comp_resolve, t_resolve_us (tail_vds_low_mv / tail_vds_high_mv) | 40 us | 6.01 (151 / 251) | 3.60 (219 / 319) | 4.27 (195 / 295) | 4.76 (143 / 243) | 4.60 (229 / 329) | yes |
| comp_resolve, swing_wrong | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| droop, droop_lsb (top_ratio) | 0.25 LSB | 0.001 (0.931) | 0.113 (0.900) | 0.001 (0.931) | 0.002 (0.900) | 0.093 (0.932) | yes |
| adc_dc, codes_wrong / error_lsb | 2 LSB error, exact codes at tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | yes |

The figures match the release 0.3 table to the digits shown, except droop at ff, 1.1 V (0.113 LSB at cap low and 0.093 LSB at cap high, against 0.112 and 0.092). Droop at ff and 1.1 V is now a row of our own in CI, against the specification's 0.25 LSB.

## Release 0.5 design

The figures below come from `make -j4 crossings` on 2026-12-25 after every leaf was drawn, on the design of the clean-clone CI run that the README records. All five leaves are extracted, the top-plate switch is resized (M1 0.84/0.35 um, M2 0.42/0.5 um), and the schematics carry no estimated wire loads. The whole set took 6.4 minutes. Every row is met at every crossing.

| Bench and figures | Limit | ss, 1.1 V, 0 C | ff, 1.1 V, 70 C | ss, 1.3 V, 70 C | ss, 1.1 V, 0 C, passives low | ff, 1.1 V, 70 C, passives high | Met |
|---|---|---|---|---|---|---|---|
| bias_startup, t_settle_ms | 2 ms | 0.091 | 0.081 | 0.066 | 0.088 | 0.078 | yes |
| comp_resolve, t_resolve_us (tail_vds_low_mv / tail_vds_high_mv) | 40 us | 6.53 (141 / 241) | 3.85 (211 / 311) | 4.42 (186 / 285) | 5.26 (133 / 232) | 4.92 (221 / 321) | yes |
| comp_resolve, swing_wrong | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| droop, droop_lsb (top_ratio) | 0.25 LSB | 0.0013 (0.928) | 0.0065 (0.895) | 0.0023 (0.928) | 0.0025 (0.895) | 0.0047 (0.928) | yes |
| droop, high_before: top - ref left after track from a 0.22 V step | | 1.8 uV | 5.9 uV | 2.0 uV | 1.0 uV | 4.5 uV | |
| adc_dc, codes_wrong / error_lsb | 2 LSB error, exact codes at tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | yes |

What changed against the release 0.4 table:

- Droop at ff, 1.1 V fell from 0.113 and 0.093 LSB to 0.0065 and 0.0047 LSB with the longer M2, and the top plate still settles within a few microvolts after track at every crossing, 1.8 uV at the slow corner.
- The extracted comparator decides 9 to 11 % slower than the schematic with its estimated wire loads did, 6.53 us at the slow corner and 5.26 us with passives low, where the tail keeps its least headroom, 133 mV.
- top_ratio fell by 0.003 to 0.005, because the drawn input line adds to the top plate.

## Release 0.6 design

The figures below come from `make -j4 crossings` on 2026-12-25 after the analog core was drawn as one macro, on the design of the clean-clone CI run that the README records. droop and adc_dc simulate the core extracted flat with the wiring between its leaves, and comp_resolve and bias_startup place their leaf alone, as in the sign-off configuration. The comparator's input lines are the symmetric ones of this release. The whole set took 5.8 minutes. Every row is met at every crossing.

| Bench and figures | Limit | ss, 1.1 V, 0 C | ff, 1.1 V, 70 C | ss, 1.3 V, 70 C | ss, 1.1 V, 0 C, passives low | ff, 1.1 V, 70 C, passives high | Met |
|---|---|---|---|---|---|---|---|
| bias_startup, t_settle_ms | 2 ms | 0.091 | 0.081 | 0.066 | 0.088 | 0.078 | yes |
| comp_resolve, t_resolve_us (tail_vds_low_mv / tail_vds_high_mv) | 40 us | 6.61 (141 / 241) | 3.88 (211 / 311) | 4.44 (186 / 285) | 5.30 (133 / 232) | 4.95 (221 / 321) | yes |
| comp_resolve, swing_wrong | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| droop, droop_lsb (top_ratio) | 0.25 LSB | 0.0013 (0.927) | 0.0061 (0.894) | 0.0025 (0.927) | 0.0028 (0.894) | 0.0045 (0.927) | yes |
| adc_dc, codes_wrong / error_lsb | 2 LSB error, exact codes at tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | yes |

Against the release 0.5 table, the comparator with its symmetric input lines decides 0.4 to 1.2 % slower, and top_ratio fell by a further 0.001, because the core's routes add about 2.3 fF to the top plate. Droop moves by a few ten-thousandths of an LSB, within the deck's own solver error, and the codes read as before.
