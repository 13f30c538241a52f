lastbit weights

.include ../spice/adc_analog.spice

.param vcm=0.55 vref=0.25 vdd=1.2

* Gear integration. The trapezoidal rule rang on vref and the bottom plates at steps far longer than
* their RC, and left up to 20 uV on the top plate, a few hundredths of a unit in every weight.
.option method=gear

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vground vss 0 0
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k
vcmsrc cmsrc 0 {vcm}
rcm cmsrc vcm 10k

* INPUT, ONE LEVEL A FRAME
* Frames of 50 us: the MSB from vin = 0 and from vin = vref for the top-plate ratio, then bits 1 to 8
* each from its nominal weight, then all eight bits from 255/256 of vref for the terminating unit.
vinsrc insrc 0 pwl(0 0
+ 50u 0 50.02u {vref}
+ 100u {vref} 100.02u {vref/256}
+ 150u {vref/256} 150.02u {vref*2/256}
+ 200u {vref*2/256} 200.02u {vref*4/256}
+ 250u {vref*4/256} 250.02u {vref*8/256}
+ 300u {vref*8/256} 300.02u {vref*16/256}
+ 350u {vref*16/256} 350.02u {vref*32/256}
+ 400u {vref*32/256} 400.02u {vref*64/256}
+ 450u {vref*64/256} 450.02u {vref*128/256}
+ 500u {vref*128/256} 500.02u {vref*255/256})
rin insrc vin 1k

* TRACK AND SAMPLE
* top floats from 20 us into each frame, and the bottom plates leave vin at 30 us
vtracksrc tracksrc 0 pulse(0 {vdd} 1u 20n 20n 18.98u 50u)
rtrack tracksrc track 100
vsamplesrc samplesrc 0 pulse(0 {vdd} 1u 20n 20n 28.98u 50u)
rsample samplesrc sample 100

* DAC INPUTS
* each pattern is set 5 us into its frame, while sample still holds every bottom plate on vin
vdac7src dac7src 0 pwl(0 0 5u 0 5.02u {vdd} 105u {vdd} 105.02u 0 455u 0 455.02u {vdd})
vdac6src dac6src 0 pwl(0 0 405u 0 405.02u {vdd} 455u {vdd} 455.02u 0 505u 0 505.02u {vdd})
vdac5src dac5src 0 pwl(0 0 355u 0 355.02u {vdd} 405u {vdd} 405.02u 0 505u 0 505.02u {vdd})
vdac4src dac4src 0 pwl(0 0 305u 0 305.02u {vdd} 355u {vdd} 355.02u 0 505u 0 505.02u {vdd})
vdac3src dac3src 0 pwl(0 0 255u 0 255.02u {vdd} 305u {vdd} 305.02u 0 505u 0 505.02u {vdd})
vdac2src dac2src 0 pwl(0 0 205u 0 205.02u {vdd} 255u {vdd} 255.02u 0 505u 0 505.02u {vdd})
vdac1src dac1src 0 pwl(0 0 155u 0 155.02u {vdd} 205u {vdd} 205.02u 0 505u 0 505.02u {vdd})
vdac0src dac0src 0 pwl(0 0 105u 0 105.02u {vdd} 155u {vdd} 155.02u 0 505u 0 505.02u {vdd})
rdac7 dac7src dac7 100
rdac6 dac6src dac6 100
rdac5 dac5src dac5 100
rdac4 dac4src dac4 100
rdac3 dac3src dac3 100
rdac2 dac2src dac2 100
rdac1 dac1src dac1 100
rdac0 dac0src dac0 100

* comparator held in reset throughout
vstrobesrc strobesrc 0 0
rstrobe strobesrc strobe 100

xdut vin vref vcm sample track strobe dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp vdd vss adc_analog
ccomp comp 0 5f

* ARRAY ALONE FOR ITS CAPACITANCE
* bottoms ramp by vref over 10 us with the top held, then the top ramps by vref with the bottoms held
vbits bits 0 pwl(0 0 560u 0 570u {vref})
vtop arraytop 0 pwl(0 {vcm} 580u {vcm} 590u {vcm+vref})
xarray arraytop bits bits bits bits bits bits bits bits bits vss capdac

.control
save v(xdut.top) v(xdut.ref) v(vin) v(vref) i(vtop)
tran 1u 600u

* CHARGE INTO THE ARRAY
meas tran i_bits avg i(vtop) from=562u to=568u
meas tran i_top avg i(vtop) from=582u to=588u
meas tran vref_held find v(vref) at=540u
let c_bits_ff = 1e15 * abs(i_bits) * 10u / vref_held
let c_top_array_ff = 1e15 * abs(i_top) * 10u / vref_held - c_bits_ff

* TOP-PLATE STEP IN EACH FRAME
* Read 2 us before sample falls and 15 us after, both with the top floating. Each measure is
* cleared first, so one that fails leaves no value from the frame before.
let diff = v(xdut.top) - v(xdut.ref)
let residue = vector(11)
let level = vector(11)
let frame = 0
while frame lt 11
  let before = frame * 50u + 28u
  let after = frame * 50u + 45u
  unlet diff_before diff_after vin_before
  meas tran diff_before find diff at=$&before
  meas tran diff_after find diff at=$&after
  meas tran vin_before find v(vin) at=$&before
  let residue[frame] = diff_after - diff_before
  let level[frame] = vin_before / vref_held
  let frame = frame + 1
end

* RATIO AND WEIGHTS
* The two MSB steps add up to the whole array's step, whatever the MSB's own weight.
let top_ratio = (residue[0] - residue[1]) / vref_held
let fraction = vector(9)
let bit = 1
while bit lt 9
  let fraction[bit] = level[bit + 1] + residue[bit + 1] / (top_ratio * vref_held)
  let bit = bit + 1
end
let fraction[0] = 1 - level[10] - residue[10] / (top_ratio * vref_held)
let total = mean(fraction) * length(fraction)
let closure_units = 256 * (total - 1)
let weight = 256 * fraction / total
let bit = 0
while bit lt 9
  let value = weight[bit]
  echo "w$&bit = $&value"
  let bit = bit + 1
end

* MAJOR CARRIES
* d7..d0 sit on bot8..bot1, so weight[k] is bit k-1 of the code
let code63 = weight[1] + weight[2] + weight[3] + weight[4] + weight[5] + weight[6]
let code127 = code63 + weight[7]
let code191 = code63 + weight[8]
let carry_63_lsb = weight[7] - code63 - 1
let carry_127_lsb = weight[8] - code127 - 1
let carry_191_lsb = weight[8] + weight[7] - code191 - 1
let carries = vector(3)
let carries[0] = abs(carry_63_lsb)
let carries[1] = abs(carry_127_lsb)
let carries[2] = abs(carry_191_lsb)
let carry_max_lsb = vecmax(carries)
print closure_units carry_63_lsb carry_127_lsb carry_191_lsb carry_max_lsb

* TOP-PLATE CAPACITANCE
let c_parasitic_ff = c_bits_ff * (1 / top_ratio - 1)
print c_bits_ff c_top_array_ff c_parasitic_ff top_ratio
.endc

.end
