lastbit power

.include ../spice/adc_gates.spice
.include ../spice/adc_analog.spice

.param vcm=0.55 vref=0.25 vdd=1.2
.param lsb={vref/256}

* The kit cells' inner nodes hold less charge than the default chgtol, and the default trtol lets a step run
* across a clock edge. Without both a flip-flop output can flip at a breakpoint and the state ring loses its bit.
* KLU factors the 7444 equations in a third of the default solver's time.
.option chgtol=1e-15 trtol=1 klu

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vground vss 0 0
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k
vcmsrc cmsrc 0 {vcm}
rcm cmsrc vcm 10k

* INPUT: codes 85, 170 and 42
vinsrc insrc 0 pwl(0 {85.5*lsb} 0.7m {85.5*lsb} 0.701m {170.5*lsb} 1.7m {170.5*lsb} 1.701m {42.5*lsb})
rin insrc vin 1k

* CLOCK AND RESET
* The logic's synchroniser releases at the second rising edge, so the first conversion starts at 250 us.
vclksrc clksrc 0 pulse(0 {vdd} 50u 20n 20n 49.98u 100u)
rclk clksrc clk 100
vrstsrc rstsrc 0 pwl(0 0 20u 0 20.02u {vdd})
rrst rstsrc rst_n 100

xdut vin vref vcm clk rst_n data7 data6 data5 data4 data3 data2 data1 data0 ready vdd vss adc_gates

* TAIL REPLICA
* One copy of the comparator's tail device on the bias line vbn, with its drain on a bench source near the tail's
* own drain voltage. The guard reads the bias through this net, because an extracted comparator renames its devices.
xreplica replica xdut.xana.vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vreplica replica_source 0 0.2
rreplica replica_source replica 10k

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
save v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(ready) v(vdd) v(supply) v(refsrc) v(cmsrc) i(vsupply) i(vrefsrc) i(vcmsrc) i(vreplica)
* Keep the step limit at the 1 us print step. With 10 us the logic gave codes 63, 170 and 170.
tran 1u 3.26m

* energy from every bench source over the last two conversions
let power_vdd = -v(supply) * i(vsupply)
let power_vref = -v(refsrc) * i(vrefsrc)
let power_vcm = -v(cmsrc) * i(vcmsrc)
meas tran energy_vdd integ power_vdd from=1.25m to=3.25m
meas tran energy_vref integ power_vref from=1.25m to=3.25m
meas tran energy_vcm integ power_vcm from=1.25m to=3.25m
* three times the replica's current, read in the high half of cycle 9
meas tran replica avg i(vreplica) from=2.16m to=2.19m
let tail_na = -3e9 * replica
let total_nw = 1e9 * (energy_vdd + energy_vref + energy_vcm) / 2m
let vref_nw = 1e9 * energy_vref / 2m
let vcm_nw = 1e9 * energy_vcm / 2m

linearize
let expected = vector(3)
let expected[0] = 85
let expected[1] = 170
let expected[2] = 42
.include codes.inc

* no figure for wrong codes or a bias whose tail would sit outside 75 nA +/- 20 %
let codes_wrong = mean(code ne expected) * length(code)
let tail_na = tran1.tail_na
print codes_wrong tail_na
let valid = (codes_wrong eq 0) * (tail_na gt 60) * (tail_na lt 90)
if valid
  let vref_power_nw = tran1.vref_nw
  let vcm_power_nw = tran1.vcm_nw
  let power_nw = tran1.total_nw
  print vref_power_nw vcm_power_nw power_nw
else
  echo wrong codes or tail current: no power figure
end
.endc

.end
