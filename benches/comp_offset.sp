lastbit comp_offset

.include ../spice/adc_analog.spice

.param vcm=0.55 vref=0.25 vdd=1.2
.param level=0

* ANALOG CORE
* Instantiated before any other device, so a seed draws the same values here as in adc_dc.
xdut vin vref vcm sample track strobe dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp vdd vss adc_analog
* next stage: a flip-flop input of the logic
ccomp comp 0 5f

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vground ground 0 0
rground ground vss 1
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k
vcmsrc cmsrc 0 {vcm}
rcm cmsrc vcm 10k

* INPUT
* level millivolts below mid-scale, so top - ref at the MSB decision is about level times top_ratio
vinsrc insrc 0 {vref/2 - level*1m}
rin insrc vin 1k

* CYCLES 0 AND 1 OF A CONVERSION
* Timing of the logic. track is high for the first half of cycle 0, the MSB trial is set at the edge that ends
* cycle 0, and the strobe comes in the second half of cycle 1. The 3 ns edges are those of the logic's bridges.
vtracksrc tracksrc 0 pwl(0 {vdd} 50u {vdd} 50.003u 0)
rtrack tracksrc track 100
vsamplesrc samplesrc 0 pwl(0 {vdd} 100u {vdd} 100.003u 0)
rsample samplesrc sample 100
vmsbsrc msbsrc 0 pwl(0 0 100u 0 100.003u {vdd})
rmsb msbsrc dac7 100
vstrobesrc strobesrc 0 pwl(0 0 150u 0 150.003u {vdd} 200u {vdd} 200.003u 0)
rstrobe strobesrc strobe 100
vlowsrc lowsrc 0 0
rdac6 lowsrc dac6 100
rdac5 lowsrc dac5 100
rdac4 lowsrc dac4 100
rdac3 lowsrc dac3 100
rdac2 lowsrc dac2 100
rdac1 lowsrc dac1 100
rdac0 lowsrc dac0 100

.control
save v(comp) v(vdd) v(xdut.top) v(xdut.ref)

* SEARCH
* One conversion start a step, over +/-13 mV of input. comp high means top - ref was still below the trip point.
* The trip point lies between the top - ref of the last step that read high and of the last that read low.
let low = -13
let high = 13
let below_mv = 0
let above_mv = 0
let seen_high = 0
let seen_low = 0
let step = 0
while step lt 11
  let middle = (low + high) / 2
  alterparam level = $&middle
  reset
  tran 1u 201u
  let difference = v(xdut.top) - v(xdut.ref)
  unlet held vdd_level comp_level
  meas tran held find difference at=149.5u
  meas tran vdd_level find v(vdd) at=199u
  meas tran comp_level find v(comp) at=199u
  let held_mv = 1000 * held
  if comp_level gt vdd_level / 2
    let low = middle
    let below_mv = held_mv
    let seen_high = 1
  else
    let high = middle
    let above_mv = held_mv
    let seen_low = 1
  end
  echo "step $&step: input $&middle mV below mid-scale, top - ref $&held_mv mV, comp $&comp_level V"
  * drop this step's plot and measures, so a later step can never read them
  destroy all
  let step = step + 1
end

* a search that never read both levels has no trip point inside the range
if seen_high and seen_low
  let offset_mv = (below_mv + above_mv) / 2
  print offset_mv
else
  echo "trip point outside the search range"
end
.endc

.end
