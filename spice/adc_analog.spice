* lastbit analog core: switch array, capacitor DAC, top-plate switches, comparator and bias

.subckt adc_analog vin vref vcm sample track strobe dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp vdd vss

* BOTTOM-PLATE SWITCHES
xsw8 bot8 vin vref sample dac7 vdd vss bpswitch
xsw7 bot7 vin vref sample dac6 vdd vss bpswitch
xsw6 bot6 vin vref sample dac5 vdd vss bpswitch
xsw5 bot5 vin vref sample dac4 vdd vss bpswitch
xsw4 bot4 vin vref sample dac3 vdd vss bpswitch
xsw3 bot3 vin vref sample dac2 vdd vss bpswitch
xsw2 bot2 vin vref sample dac1 vdd vss bpswitch
xsw1 bot1 vin vref sample dac0 vdd vss bpswitch
* the terminating unit only samples and returns to vss
xsw0 bot0 vin vref sample vss vdd vss bpswitch

* DAC AND ITS TOP PLATE
xdac top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 vss capdac
xtop top vcm track vdd vss tpswitch

* MATCHED REFERENCE SIDE
* The comparator's other input floats on an equal array sampled from vcm by an equal switch, so kickback,
* switch charge and leakage reach both inputs alike and cancel to first order.
xref ref vss vss vss vss vss vss vss vss vss vss capdac
xrefsw ref vcm track vdd vss tpswitch

* COMPARATOR AND BIAS
xcmp ref top strobe comp vbn vdd vss comparator
xbias vbn vdd vss bias

.ends adc_analog
