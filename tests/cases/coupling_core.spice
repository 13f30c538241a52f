* adc_analog, extracted by Magic
* a small flat core with known couplings, in the formats that signoff and Magic write
.subckt adc_analog vin vref vcm sample track strobe dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ comp vdd vss
X0 top bot8 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 top bot8 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 top bot7 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 top bot0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2
X4 ref vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 xcmp_d1 top xcmp_t vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=3 l=4
X7 xcmp_d2 ref xcmp_t vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=3 l=4
X8 top track vcm vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 comp top 2e-16
Cw1 comp top__1 0.1f
Cw2 comp ref 0.25f
Cw3 strobe top 5e-17
Cw4 ref strobe 0.05e-15
Cw5 top track 0.4f
Cw6 ref track 4.1e-16
Cw7 sample top 0.02f
Cw8 sample ref 2e-17
Cw9 dac7 top 1e-17
Cw10 dac7 ref 1e-17
Cw11 dac6 top 1e-17
Cw12 dac6 ref 1e-17
Cw13 dac5 top 8e-17
Cw14 dac4 top 1e-17
Cw15 dac4 ref 1e-17
Cw16 dac3 top 1e-17
Cw17 dac3 ref 1e-17
Cw18 dac2 top 1e-17
Cw19 dac2 ref 1e-17
Cw20 dac1 top 1e-17
Cw21 dac1 ref 1e-17
Cw22 dac0 top
+ 1e-17
Cw23 dac0 ref 1e-17
Cw24 dac5 vss 0.3f
Cw25 top bot8 0.5f
Cw26 top vss 2f
Cw27 top ref 0.1f
Cw28 top xcmp_d1 0.3f
Cw29 ref vss 3f
Cw30 ref xcmp_d2 0.3f
Cw31 top top__1 1f
Rsubstrate vss 0 1m
.ends adc_analog
