* lastbit ADC with the conversion logic as synthesised kit cells

.include "../build/logic/sar_logic_gates.spice"

.subckt adc_gates vin vref vcm clk rst_n data7 data6 data5 data4 data3 data2 data1 data0 ready vdd vss

xana vin vref vcm sample track strobe dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp vdd vss adc_analog
xlogic clk rst_n comp sample track strobe dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ data7 data6 data5 data4 data3 data2 data1 data0 ready vdd vss sar_logic_gates

.ends adc_gates
