lastbit comp_offset: trip point of one mismatch sample by binary search on held charge

.param vcm=0.55 vdd=1.2
.param offset=0

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vground vss 0 0

* SAMPLED LEVELS
* inn sits offset millivolts above inp
vcmsrc cmsrc 0 {vcm}
rcm cmsrc vcm_p 10k
vinnsrc innsrc 0 {vcm + offset*1m}
rinn innsrc vcm_n 10k

* TRACK AND STROBE
vtracksrc tracksrc 0 pwl(0 0 10u 0 10.02u {vdd} 60u {vdd} 60.02u 0)
rtrack tracksrc track 100
vstrobesrc strobesrc 0 pwl(0 0 110u 0 110.02u {vdd} 160u {vdd} 160.02u 0)
rstrobe strobesrc strobe 100

* HELD INPUTS
xswp inp vcm_p track vdd vss tpswitch
xdacp inp vss vss vss vss vss vss vss vss vss vss capdac
xswn inn vcm_n track vdd vss tpswitch
xdacn inn vss vss vss vss vss vss vss vss vss vss capdac

* DEVICE UNDER TEST
xdut inp inn strobe out vbn vdd vss comparator
xbias vbn vdd vss bias
cout out 0 5f

.control
save v(out) v(vdd)

* SEARCH
* One strobe a step over +/-12 mV. out high means inn was still below the trip point.
let low = -12
let high = 12
let step = 0
while step lt 11
  let middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran 0.1u 165u
  meas tran vdd_level find v(vdd) at=5u
  meas tran out_level find v(out) at=159u
  if out_level gt vdd_level / 2
    let low = middle
  else
    let high = middle
  end
  echo "step $&step: offset $&middle mV, out $&out_level V"
  * drop this step's plot and measures, so a later step can never read them
  destroy all
  let step = step + 1
end

* a search pinned at either bound has no trip point inside the range
if low gt -12 and high lt 12
  let offset_mv = (low + high) / 2
  print offset_mv
else
  echo "trip point outside +/-12 mV"
end
.endc

.end
