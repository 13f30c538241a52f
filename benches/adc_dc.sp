lastbit adc_dc

.include ../spice/adc.spice
.include ../spice/adc_analog.spice

* Each drawn leaf's own configuration simulates that leaf alone, so the deck brings the other blocks itself.
* Where signoff supplies a block, it drops the deck's copy.
.include ../build/xschem/capdac.spice
.include ../build/xschem/bpswitch.spice
.include ../build/xschem/tpswitch.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/bias.spice

.param vcm=0.55 vref=0.25 vdd=1.2
.param lsb={vref/256}

* KLU factors and solves this matrix in three quarters of the default solver's time.
.option klu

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
* Codes 16 50 85 127 128 171 205 240, each held from mid-way through the conversion before its own
vinsrc insrc 0 pwl(0 {16.5*lsb}
+ 0.7m {16.5*lsb} 0.701m {50.5*lsb}
+ 1.7m {50.5*lsb} 1.701m {85.5*lsb}
+ 2.7m {85.5*lsb} 2.701m {127.5*lsb}
+ 3.7m {127.5*lsb} 3.701m {128.5*lsb}
+ 4.7m {128.5*lsb} 4.701m {171.5*lsb}
+ 5.7m {171.5*lsb} 5.701m {205.5*lsb}
+ 6.7m {205.5*lsb} 6.701m {240.5*lsb})
rin insrc vin 1k

* CLOCK AND RESET
* rst_n rises 30 us before the first rising edge (50 us). The logic's synchroniser releases at the second edge,
* so the third (250 us) enters cycle 0 of the first conversion.
vclksrc clksrc 0 pulse(0 {vdd} 50u 20n 20n 49.98u 100u)
rclk clksrc clk 100
vrstsrc rstsrc 0 pwl(0 0 20u 0 20.02u {vdd})
rrst rstsrc rst_n 100

xdut vin vref vcm clk rst_n data7 data6 data5 data4 data3 data2 data1 data0 ready vdd vss adc

* LOADS
cdata7 data7 0 5f
cdata6 data6 0 5f
cdata5 data5 0 5f
cdata4 data4 0 5f
cdata3 data3 0 5f
cdata2 data2 0 5f
cdata1 data1 0 5f
cdata0 data0 0 5f
cready ready 0 5f

.control
save v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(ready) v(vdd) v(xdut.track) v(xdut.strobe) v(xdut.xana.top) v(xdut.xana.ref)
tran 1u 8.26m

* codes
linearize
let expected = vector(8)
let expected[0] = 16
let expected[1] = 50
let expected[2] = 85
let expected[3] = 127
let expected[4] = 128
let expected[5] = 171
let expected[6] = 205
let expected[7] = 240
.include codes.inc

* no figure unless track reached 95 % of vdd and ready came every time
let trackpeak = vecmax(v(xdut.track))
let trackfull = trackpeak gt 0.95 * vecmax(v(vdd))
let readycount = mean(readyok) * length(readyok)
print trackpeak readycount
let complete = trackfull * (readycount eq 8)
if complete
  let codes_wrong = mean(code ne expected) * length(code)
  let error = code - expected
  let error_lsb = vecmax(abs(error - mean(error)))
  let last = floor(8.23m / step + 0.5)
  let top_last_mv = 1000 * (v(xdut.xana.top)[last] - v(xdut.xana.ref)[last])
  print codes_wrong error_lsb top_last_mv
else
  echo track or ready missing: no figure
end

* WAVEFORMS FOR THE DATASHEET
let top_mv = 1000 * (v(xdut.xana.top) - v(xdut.xana.ref))
wrdata adc_dc_wave.txt top_mv v(xdut.strobe)
.endc

.end
