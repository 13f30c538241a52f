lastbit bias_startup

* SUPPLY
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vdd 1k

* BIAS AND ITS ROUTE TO THE COMPARATOR
xdut vbn vdd 0 bias
cvbn vbn 0 20f

* TAIL REPLICA
* Three separate devices as in the comparator tail, each with its own mismatch draw.
xtail0 tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xtail1 tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xtail2 tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vdrain drain 0 dc 0.2
rdrain drain tail 10k

.control
save i(vsupply) i(vdrain) v(vdd) v(xdut.start)
* uic keeps every node at 0 V, so the run starts from a dead core.
tran 1u 5m uic

* WAVEFORMS FOR THE DATASHEET
let tail_wave_na = -1e9 * i(vdrain)
wrdata bias_startup_wave.txt v(vdd) tail_wave_na

* FINAL VALUES
meas tran tail_final avg i(vdrain) from=4.8m to=5m
meas tran supply_final avg i(vsupply) from=4.8m to=5m
meas tran start_node avg v(xdut.start) from=4.8m to=5m
meas tran vdd_node avg v(vdd) from=4.8m to=5m
let tail_na = -tail_final*1e9
let bias_na = -supply_final*1e9
let kick_vsg_mv = (vdd_node - start_node)*1e3
print tail_na bias_na kick_vsg_mv

* SETTLING AND START-UP RELEASE
* The error crosses 5 % for the last time when the current enters the band for good.
if tail_na gt 37.5
  let error = abs(i(vdrain)/tail_final - 1)
  meas tran t_settle when error=0.05 cross=last
  let t_settle_ms = t_settle*1e3
  print t_settle_ms
  meas tran start_release when v(xdut.start)=0.5 rise=1
  let release_us = start_release*1e6
  print release_us
end
.endc

.end
