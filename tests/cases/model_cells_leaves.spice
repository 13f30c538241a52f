* five leaves as signoff supplies them while adc_analog is not drawn
.subckt capdac top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 vss
Cw0 top vss 1f
.ends capdac
.subckt bpswitch bot vin vref sample bit vdd vss
Cw0 bot vss 1f
.ends bpswitch
.subckt tpswitch top vcm track vdd vss
Cw0 top vss 1f
.ends tpswitch
.subckt comparator inp inn strobe out vbn vdd vss
Cw0 inp vss 1f
.ends comparator
.subckt bias vbn vdd vss
Cw0 vbn vss 1f
.ends bias
