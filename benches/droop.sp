lastbit droop: top plate held for one conversion after the cycle-1 trial, at vin = 0 and vin = 250 mV

.include ../spice/adc_analog.spice

* The array's own configuration simulates only the capdac, and its MIM model has no leakage, so the
* deck brings the other blocks itself. Where signoff supplies them, it drops these copies.
.include ../build/xschem/bpswitch.spice
.include ../build/xschem/tpswitch.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/bias.spice

.param vcm=0.55 vref=0.25 vdd=1.2

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vground vss 0 0
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k
vcmsrc cmsrc 0 {vcm}
rcm cmsrc vcm 10k
vzerosrc zerosrc 0 0
rzero zerosrc vin_zero 1k
vfullsrc fullsrc 0 {vref}
rfull fullsrc vin_full 1k

* CYCLE 0, THEN THE CYCLE-1 TRIAL
* track is high in the first half of cycle 0, and the bottom plates leave vin at the edge that ends it
vtracksrc tracksrc 0 pwl(0 0 1u 0 1.02u {vdd} 50u {vdd} 50.02u 0)
rtrack tracksrc track 100
vsamplesrc samplesrc 0 pwl(0 0 1u 0 1.02u {vdd} 100u {vdd} 100.02u 0)
rsample samplesrc sample 100
vmsbsrc msbsrc 0 pwl(0 0 100u 0 100.02u {vdd})
rmsb msbsrc msb 100

* STROBES AS IN A CONVERSION
vstrobesrc strobesrc 0 pulse(0 {vdd} 150u 20n 20n 49.98u 100u)
rstrobe strobesrc strobe 100

xlow vin_zero vref vcm sample track strobe msb vss vss vss vss vss vss vss comp_low vdd vss adc_analog
xhigh vin_full vref vcm sample track strobe msb vss vss vss vss vss vss vss comp_high vdd vss adc_analog
ccomplow comp_low 0 5f
ccomphigh comp_high 0 5f

.control
save v(xlow.top) v(xlow.ref) v(xhigh.top) v(xhigh.ref) v(vref)

* The drift is a few microvolts on 2.6 pF. At the default reltol the integration alone moved it by up to
* 0.05 LSB, and the trapezoidal and gear rules disagreed in sign, so the hold runs gear at reltol 1e-6.
option method=gear reltol=1e-6
tran 1u 1.25m

* differential drift over 1 ms, both read with the latch in reset
let diff_low = v(xlow.top) - v(xlow.ref)
let diff_high = v(xhigh.top) - v(xhigh.ref)
meas tran low_before find diff_low at=90u
meas tran low_start find diff_low at=240u
meas tran low_end find diff_low at=1.24m
meas tran high_before find diff_high at=90u
meas tran high_start find diff_high at=240u
meas tran high_end find diff_high at=1.24m

meas tran vref_held find v(vref) at=90u

* top-plate LSB from the two measured MSB steps
let lsb = (abs(low_start - low_before) + abs(high_start - high_before)) / 256
let drift = vector(2)
let drift[0] = abs(low_end - low_start) / lsb
let drift[1] = abs(high_end - high_start) / lsb
let droop_low = drift[0]
let droop_high = drift[1]
let droop_lsb = vecmax(drift)
let top_ratio = 256 * lsb / vref_held
print droop_low droop_high top_ratio droop_lsb

* signed drift and the held distance from ref, for a droop rate in proportion to top - ref
meas tran low_held avg diff_low from=240u to=1.24m
meas tran high_held avg diff_high from=240u to=1.24m
let drift_low_lsb = (low_end - low_start) / lsb
let drift_high_lsb = (high_end - high_start) / lsb
let held_low_mv = 1000 * low_held
let held_high_mv = 1000 * high_held
print drift_low_lsb drift_high_lsb held_low_mv held_high_mv
.endc

.end
