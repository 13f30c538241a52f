* lastbit ADC with the conversion logic run as RTL in Icarus through d_cosim

.subckt adc vin vref vcm clk rst_n data7 data6 data5 data4 data3 data2 data1 data0 ready vdd vss

xana vin vref vcm sample track strobe dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp vdd vss adc_analog

* LOGIC
* The bridges are referred to ground, so vss must sit at 0 V.
alogic_in [clk rst_n comp] [clk_d rst_n_d comp_d] logic_in
alogic [clk_d rst_n_d comp_d]
+ [sample_d track_d strobe_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d ready_d] sar_logic
alogic_out [sample_d track_d strobe_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d ready_d]
+ [sample track strobe dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ data7 data6 data5 data4 data3 data2 data1 data0 ready] logic_out

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_logic.vvp"]
* Full-swing outputs with cell-like edges, because the bridge's own 1 V and 1 ns would leave the top-plate switch half on.
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n

.ends adc
