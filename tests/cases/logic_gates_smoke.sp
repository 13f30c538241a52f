lastbit logic smoke, kit cells

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/adc_gates.spice
.include $ROOT/tests/cases/adc_analog_standin.spice

.param vdd=1.2 vref=0.25 vcm=0.55
.param lsb={vref/256}

* The kit cells' inner nodes hold less charge than the default chgtol, so the step control ignores them and
* can take a clock edge in one step of several ns, which loses the ring's bit. reltol is the project's own.
.option reltol=1e-4 chgtol=1e-15

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc vref 0 {vref}
vcmsrc vcm 0 {vcm}

* INPUT
* Codes 16 127 128, each set in cycle 9 of the conversion before
vinsrc insrc 0 pwl(0 {16.5*lsb} 1.2m {16.5*lsb} 1.201m {127.5*lsb} 2.2m {127.5*lsb} 2.201m {128.5*lsb})
rin insrc vin 1k

* CLOCK AND RESET
vclksrc clksrc 0 pulse(0 {vdd} 50u 20n 20n 49.98u 100u)
rclk clksrc clk 100
vrstsrc rstsrc 0 pwl(0 0 20u 0 20.02u {vdd})
rrst rstsrc rst_n 100

xdut vin vref vcm clk rst_n data7 data6 data5 data4 data3 data2 data1 data0 ready vdd vss adc_gates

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
let stop_time = 3.35m
let conversions = 3
let expected = vector(3)
let expected[0] = 16
let expected[1] = 127
let expected[2] = 128
.endc

.include $ROOT/tests/cases/logic_smoke_checks.inc

.end
