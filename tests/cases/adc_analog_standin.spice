* TEST FIXTURE, NOT THE ANALOG CORE
* An ideal stand-in for adc_analog that lets the logic be run alone. comp is latched at each rising strobe
* and is 1 while vin is above the level that dac7..dac0 select, so the logic must return floor(vin / LSB).

.subckt adc_analog vin vref vcm sample track strobe dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp vdd vss

* DRIVER LOADS
csample sample vss 50f
ctrack track vss 50f
cstrobe strobe vss 50f
cdac7 dac7 vss 20f
cdac6 dac6 vss 20f
cdac5 dac5 vss 20f
cdac4 dac4 vss 20f
cdac3 dac3 vss 20f
cdac2 dac2 vss 20f
cdac1 dac1 vss 20f
cdac0 dac0 vss 20f

* TRIAL LEVEL
btrial trial vss v = v(vref, vss) / 256 * (128 * u(v(dac7, vss) - v(vdd, vss) / 2)
+ + 64 * u(v(dac6, vss) - v(vdd, vss) / 2) + 32 * u(v(dac5, vss) - v(vdd, vss) / 2)
+ + 16 * u(v(dac4, vss) - v(vdd, vss) / 2) + 8 * u(v(dac3, vss) - v(vdd, vss) / 2)
+ + 4 * u(v(dac2, vss) - v(vdd, vss) / 2) + 2 * u(v(dac1, vss) - v(vdd, vss) / 2)
+ + u(v(dac0, vss) - v(vdd, vss) / 2))

* DECISION
asign [%vd(vin trial)] [above] standin_sign
astrobe [strobe] [strobe_d] standin_clock
alatch above strobe_d null null comp_d comp_n standin_latch
adrive [comp_d] [comp] standin_drive

.model standin_sign adc_bridge in_low=0 in_high=0
.model standin_clock adc_bridge in_low={vdd/2} in_high={vdd/2}
.model standin_latch d_dff ic=0
.model standin_drive dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n

.ends adc_analog
