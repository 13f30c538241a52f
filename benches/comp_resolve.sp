lastbit comp_resolve

* Each drawn leaf's own configuration simulates that leaf alone, so the deck brings the other blocks itself.
* Where signoff supplies a block, it drops the deck's copy.
.include ../build/xschem/capdac.spice
.include ../build/xschem/bpswitch.spice
.include ../build/xschem/tpswitch.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/bias.spice

.param vcm=0.55 vdd=1.2
.param overdrive=0.49m swing=0.12

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vground vss 0 0
* zero-volt source as an ammeter on the comparator's own supply
vprobe vdd vdd_comp 0

* SAMPLED LEVELS
* inn steps while both switches are open, one level for each 200 us frame
vcmsrc cmsrc 0 {vcm}
rcm cmsrc vcm_p 10k
vinnsrc innsrc 0 pwl(0 {vcm-5m}
+ 200u {vcm-5m} 201u {vcm+overdrive}
+ 400u {vcm+overdrive} 401u {vcm-overdrive}
+ 600u {vcm-overdrive} 601u {vcm-swing}
+ 800u {vcm-swing} 801u {vcm+swing})
rinn innsrc vcm_n 10k

* TRACK AND STROBE
* Each frame tracks from 10 to 60 us and strobes from 110 to 160 us, 50 us high as in the ADC.
vtracksrc tracksrc 0 pulse(0 {vdd} 10u 20n 20n 50u 200u)
rtrack tracksrc track 100
vstrobesrc strobesrc 0 pulse(0 {vdd} 110u 20n 20n 50u 200u)
rstrobe strobesrc strobe 100

* HELD INPUTS
xswp inp vcm_p track vdd vss tpswitch
xdacp inp vss vss vss vss vss vss vss vss vss vss capdac
xswn inn vcm_n track vdd vss tpswitch
xdacn inn vss vss vss vss vss vss vss vss vss vss capdac

* DEVICE UNDER TEST
xdut inp inn strobe out vbn vdd_comp vss comparator
xbias vbn vdd vss bias
* next stage: a flip-flop input of the logic
cout out 0 5f

.control
save v(out) v(strobe) v(vdd) v(inp) v(inn) v(xdut.t) i(vprobe)
tran 0.1u 1m

* WAVEFORMS FOR THE DATASHEET
let input_mv = 1000 * (v(inn) - v(inp))
wrdata comp_resolve_wave.txt v(strobe) v(out) input_mv

meas tran vdd_level find v(vdd) at=5u
let half = vdd_level / 2

* DECISIONS AT +/-0.49 MV
* frame 0 presets out high, frame 1 (+0.49 mV) must pull it low and frame 2 (-0.49 mV) high again
meas tran out_before1 find v(out) at=309u
meas tran out_after1 find v(out) at=359u
meas tran out_before2 find v(out) at=509u
meas tran out_after2 find v(out) at=559u

* the crossing measures run only where a crossing is known to exist, so none can fail
let right1 = out_before1 gt half and out_after1 lt half
let right2 = out_before2 lt half and out_after2 gt half
if right1 and right2
  meas tran strobe_rise1 when v(strobe)=$&half rise=1 td=300u
  meas tran out_fall1 when v(out)=$&half fall=1 td=309u
  meas tran strobe_rise2 when v(strobe)=$&half rise=1 td=500u
  meas tran out_rise2 when v(out)=$&half rise=1 td=509u
  let t_high = (out_fall1 - strobe_rise1) * 1e6
  let t_low = (out_rise2 - strobe_rise2) * 1e6
  let times = vector(2)
  let times[0] = t_high
  let times[1] = t_low
  let t_resolve_us = vecmax(times)
  print t_resolve_us
else
  echo "decision wrong or missing: out $&out_before1 $&out_after1 $&out_before2 $&out_after2"
end

* KICKBACK LEFT ON THE HELD INPUTS AFTER A DECISION AND ITS RESET
* frames 1, 3 and 4, the last two at the ends of the swing
meas tran inn_before1 find v(inn) at=309u
meas tran inp_before1 find v(inp) at=309u
meas tran inn_after1 find v(inn) at=399u
meas tran inp_after1 find v(inp) at=399u
meas tran inn_before3 find v(inn) at=709u
meas tran inp_before3 find v(inp) at=709u
meas tran inn_after3 find v(inn) at=799u
meas tran inp_after3 find v(inp) at=799u
meas tran inn_before4 find v(inn) at=909u
meas tran inp_before4 find v(inp) at=909u
meas tran inn_after4 find v(inn) at=999u
meas tran inp_after4 find v(inp) at=999u
let residual = vector(3)
let residual[0] = abs((inn_after1 - inp_after1) - (inn_before1 - inp_before1))
let residual[1] = abs((inn_after3 - inp_after3) - (inn_before3 - inp_before3))
let residual[2] = abs((inn_after4 - inp_after4) - (inn_before4 - inp_before4))
let kick_residual_uv = vecmax(residual) * 1e6
meas tran inn_min1 min v(inn) from=310u to=360u
let kick_peak_mv = (inn_min1 - inn_before1) * 1e3
print kick_residual_uv kick_peak_mv

* PAIR CURRENT AND TAIL HEADROOM, READ WHILE THE LATCH IS IN RESET
meas tran comp_amp find i(vprobe) at=309u
let comp_current_na = comp_amp * 1e9
meas tran tail_low find v(xdut.t) at=709u
meas tran tail_high find v(xdut.t) at=909u
let tail_vds_low_mv = tail_low * 1e3
let tail_vds_high_mv = tail_high * 1e3
print comp_current_na tail_vds_low_mv tail_vds_high_mv

* DECISIONS AT THE ENDS OF THE SWING
meas tran out_after3 find v(out) at=759u
meas tran out_after4 find v(out) at=959u
let swing_wrong = (out_after3 lt half) + (out_after4 gt half)
print swing_wrong
.endc

.end
