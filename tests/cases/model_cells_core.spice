* the drawn core, flat, and the array that the weights deck places alone
.subckt adc_analog vin vref vcm sample track strobe dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp vdd vss
Cw0 top xcmp_d1 1f
Cw1 ref xcmp_d2 1f
.ends adc_analog
.subckt capdac top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 vss
Cw0 top vss 1f
.ends capdac
