lastbit adc_sine

.include ../spice/adc.spice
.include ../spice/adc_analog.spice

* Where signoff supplies a block, it drops the deck's copy.
.include ../build/xschem/capdac.spice
.include ../build/xschem/bpswitch.spice
.include ../build/xschem/tpswitch.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/bias.spice

.param vcm=0.55 vref=0.25 vdd=1.2
.param lsb={vref/256}

* RECORD
* 128 samples at 1 kS/s hold 13 cycles, an odd count coprime with the record. Each part converts 8 of them.
.param part=0 samples=128 cycles=13 conversions=8
.csparam part={part}
.csparam samples={samples}
.csparam cycles={cycles}
.param centre={128*lsb} amplitude={122*lsb}
.param twopi=6.283185307179586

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
* The top plates take their charge when track falls, 300 us into the run and every 1 ms after,
* so that instant of the first conversion carries the phase of sample 8 * part.
binsrc insrc 0 v = centre + amplitude * sin(twopi * cycles / samples * (conversions * part + (time - 300u) / 1m))
rin insrc vin 1k

* CLOCK AND RESET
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
save v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(ready) v(vdd) v(xdut.track) v(vin)
tran 1u 8.26m

* codes
linearize
let expected = vector(8)
.include codes.inc

* no code unless track reached 95 % of vdd and ready came every time
let trackpeak = vecmax(v(xdut.track))
let trackfull = trackpeak gt 0.95 * vecmax(v(vdd))
let readycount = mean(readyok) * length(readyok)
print part samples cycles trackpeak readycount
if trackfull * (readycount eq 8)
  let conversion = 0
  while conversion lt length(code)
    let index = part * length(code) + conversion
    let value = code[conversion]
    echo "sample_$&index = $&value"
    let conversion = conversion + 1
  end
else
  echo track or ready missing: no code
end
.endc

.end
