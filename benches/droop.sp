lastbit droop

.include ../spice/adc_analog.spice

* Each drawn leaf's own configuration simulates that leaf alone, so the deck brings the other blocks itself.
* Where signoff supplies a block, it drops the deck's copy.
.include ../build/xschem/capdac.spice
.include ../build/xschem/bpswitch.spice
.include ../build/xschem/tpswitch.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/bias.spice

.param vcm=0.55 vref=0.25 vdd=1.2
.param frame=1.3m
.csparam frame={frame}

* KLU solves this deck in about two thirds of the default solver's time.
.option klu

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vground vss 0 0
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k
vcmsrc cmsrc 0 {vcm}
rcm cmsrc vcm 10k

* INPUT
* Both holds run on one adc_analog, so they see the same mismatch draws as a conversion: vin = 0 in the
* first frame and vin = vref in the second.
vinsrc insrc 0 pwl(0 0 {frame} 0 {frame+20n} {vref})
rin insrc vin 1k

* CYCLE 0, THEN THE CYCLE-1 TRIAL, ONCE A FRAME
* track is high in the first half of cycle 0, and the bottom plates leave vin at the edge that ends it
vtracksrc tracksrc 0 pulse(0 {vdd} 1u 20n 20n 49u {frame})
rtrack tracksrc track 100
vsamplesrc samplesrc 0 pulse(0 {vdd} 1u 20n 20n 99u {frame})
rsample samplesrc sample 100
vmsbsrc msbsrc 0 pulse(0 {vdd} 100u 20n 20n 1.18m {frame})
rmsb msbsrc msb 100

* STROBES AS IN A CONVERSION
* eleven a frame, the last ending at 1.2 ms, so the latch is in reset when each hold is read
vstrobelow strobesrc strobehigh pulse(0 {vdd} 150u 20n 20n 49.98u 100u 11)
vstrobehigh strobehigh 0 pulse(0 {vdd} {frame+150u} 20n 20n 49.98u 100u 11)
rstrobe strobesrc strobe 100

xdut vin vref vcm sample track strobe msb vss vss vss vss vss vss vss comp vdd vss adc_analog
ccomp comp 0 5f

.control
save v(xdut.top) v(xdut.ref) v(vref)

* The drift is a few microvolts on 2.6 pF. At the default reltol the integration alone moved it by up to
* 0.05 LSB, and the trapezoidal and gear rules disagreed in sign, so the hold runs gear at reltol 1e-6.
option method=gear reltol=1e-6
tran 1u 2.55m

* HOLD WINDOWS
* Each frame is read before the trial (track off, bottoms still on vin), at the start of the hold and at its end,
* all with the latch in reset.
let before = 90u
let start = 240u
let end = 1.24m
let hold_us = (end - start) * 1e6
let diff = v(xdut.top) - v(xdut.ref)
let t_before = before
let t_start = start
let t_end = end
meas tran low_before find diff at=$&t_before
meas tran low_start find diff at=$&t_start
meas tran low_end find diff at=$&t_end
meas tran low_held avg diff from=$&t_start to=$&t_end
let t_before = frame + before
let t_start = frame + start
let t_end = frame + end
meas tran high_before find diff at=$&t_before
meas tran high_start find diff at=$&t_start
meas tran high_end find diff at=$&t_end
meas tran high_held avg diff from=$&t_start to=$&t_end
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
print hold_us droop_low droop_high top_ratio droop_lsb

* signed drift and the held distance from ref, for a droop rate in proportion to top - ref
let drift_low_lsb = (low_end - low_start) / lsb
let drift_high_lsb = (high_end - high_start) / lsb
let held_low_mv = 1000 * low_held
let held_high_mv = 1000 * high_held
print drift_low_lsb drift_high_lsb held_low_mv held_high_mv
.endc

.end
