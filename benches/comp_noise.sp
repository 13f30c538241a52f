lastbit comp_noise: .noise estimate on the schematic core

.include ../spice/adc_analog.spice

.param vcm=0.55 vref=0.25 vdd=1.2
.param overdrive=0.49m

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vground vss 0 0
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k
vcmsrc cmsrc 0 {vcm}
rcm cmsrc vcm 10k

* SAMPLED LEVELS
* The bottom plates sample vin and then fall to vss, which leaves top about overdrive * top_ratio below ref in
* frame 1 and above it in frame 2. The ac term drives the array for the gain at the operating point.
vinsrc insrc 0 ac 1 pwl(0 {overdrive} 175u {overdrive} 175.02u {-overdrive})
rin insrc vin 1k

* TRACK, SAMPLE AND STROBE
* Two 200 us frames, each strobed 50 us after track falls, as in the ADC. track and sample start high, so the
* operating point is the sample phase of cycle 0.
vtracksrc tracksrc 0 pulse({vdd} 0 50u 20n 20n 150u 200u)
rtrack tracksrc track 100
vsamplesrc samplesrc 0 pulse({vdd} 0 75u 20n 20n 125u 200u)
rsample samplesrc sample 100
vstrobesrc strobesrc 0 pulse(0 {vdd} 100u 20n 20n 50u 200u)
rstrobe strobesrc strobe 100

* DEVICE UNDER TEST
* This is a .noise estimate on the schematic. The characterisation runs the deck on spice/adc_analog.spice with the
* five leaves from build/xschem even where the core or a leaf is drawn, because the noise terms and probes below
* name the comparator's own devices and inner nets, which an extraction renames or flattens. Wiring adds no noise,
* and under mismatch the draws are the schematic's, not those of a conversion on the extracted netlist.
xdut vin vref vcm sample track strobe vss vss vss vss vss vss vss vss out vdd vss adc_analog
cout out 0 5f

.control
save v(out) v(strobe) v(vdd) v(xdut.xcmp.x1) v(xdut.xcmp.x2)
tran 20n 360u

meas tran vdd_level find v(vdd) at=5u
let half = vdd_level / 2

* DECISIONS
* Each strobe must split the latch nodes by more than half the supply. The direction is not checked, because under
* mismatch the pair's offset can exceed the overdrive.
let split = abs(v(xdut.xcmp.x1) - v(xdut.xcmp.x2))
meas tran split1 find split at=149u
meas tran split2 find split at=349u
let decided = split1 gt half and split2 gt half
set decided = "$&decided"

* INTEGRATION TIME
* The latch nodes' common mode falls fastest while the pair's current alone discharges them. Integration is taken
* to end where that rate has halved, because the pair is then leaving saturation or the cross-coupled PMOS are
* returning current, and the latch regenerates.
let common = (v(xdut.xcmp.x1) + v(xdut.xcmp.x2)) / 2
let fall_rate = -deriv(common)
if $decided
  meas tran strobe_rise1 when v(strobe)=$&half rise=1 td=90u
  meas tran rate_peak1 max fall_rate from=100u to=150u
  meas tran peak_at1 max_at fall_rate from=100u to=150u
  let rate_half1 = rate_peak1 / 2
  meas tran end1 when fall_rate=$&rate_half1 fall=1 td=$&peak_at1
  meas tran strobe_rise2 when v(strobe)=$&half rise=1 td=290u
  meas tran rate_peak2 max fall_rate from=300u to=350u
  meas tran peak_at2 max_at fall_rate from=300u to=350u
  let rate_half2 = rate_peak2 / 2
  meas tran end2 when fall_rate=$&rate_half2 fall=1 td=$&peak_at2
  let t_integration = ((end1 - strobe_rise1) + (end2 - strobe_rise2)) / 2
  let t_integration_us = t_integration * 1e6
  print t_integration_us
  set t_integration = "$&t_integration"
else
  echo "latch undecided: split $&split1 V and $&split2 V"
end

* drop the transient's save list, or .noise keeps nothing
delete all

* NOISE AT THE START OF INTEGRATION
* The operating point holds track high, so both plates sit at vcm through their switches (floating, they settle
* wherever junction leakage puts them), and strobe low, where the pair carries its current as a strobe begins.
* Only the pair and its tail are summed. The precharge devices that carry the current here are off while the latch
* integrates, and the switches' noise is the kT/C that the model draws separately.
if $decided
  * KLU breaks .noise
  option sparse
  * The terms name the schematic comparator's devices, so a renamed device stops the run instead of leaving the sum.
  set pair_terms = "onoise.m.xdut.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xdut.xcmp.xm2.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xdut.xcmp.xmtail1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xcmp.xmtail2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xcmp.xmtail3.msky130_fd_pr__nfet_01v8^2"
  let step = 1 / (10 * $t_integration)
  let f_split = 1.25 * step
  set step = "$&step"
  set f_split = "$&f_split"

  * GAIN FROM TOP - REF
  * The pair's output noise is referred to the input by the gain at 1 kHz, taken from the plates' own voltages,
  * because the ac input reaches them through the array against the switches. Higher up the plates slip out of
  * their switches' hold and the gate-drain capacitance feeds through, which moves the gain but not the pair's current.
  ac dec 2 1k 100k
  let pair_out = mag(v(xdut.xcmp.d1) - v(xdut.xcmp.d2))
  let pair_in = mag(v(xdut.top) - v(xdut.ref))
  let gain_sq = (pair_out[0] / pair_in[0])^2
  set gain_sq = "$&gain_sq"

  * densities
  noise v(xdut.xcmp.d1, xdut.xcmp.d2) vinsrc dec 2 1k 100k 1
  setplot noise1
  let pair_sq = ($pair_terms) / $gain_sq
  let density_nv_1k = sqrt(pair_sq[0]) * 1e9
  let density_nv_100k = sqrt(pair_sq[4]) * 1e9
  set density_nv_1k = "$&density_nv_1k"
  set density_nv_100k = "$&density_nv_100k"

  * VARIANCE OVER THE INTEGRATION TIME
  * integral of S(f) sinc^2(pi f T), first on a log grid up to an eighth of 1/T
  noise v(xdut.xcmp.d1, xdut.xcmp.d2) vinsrc dec 20 1 $f_split 1
  setplot noise3
  let pair_sq = ($pair_terms) / $gain_sq
  let x = pi * frequency * $t_integration
  let running = integ(pair_sq * (sin(x) / x)^2)
  let last = length(frequency) - 1
  let below = running[last]
  let f_low = frequency[last]
  let f_high = f_low + 999 * $step
  set below = "$&below"
  set f_low = "$&f_low"
  set f_high = "$&f_high"

  * then on a linear grid, ten points to each lobe of the window
  noise v(xdut.xcmp.d1, xdut.xcmp.d2) vinsrc lin 1000 $f_low $f_high 1
  setplot noise5
  let pair_sq = ($pair_terms) / $gain_sq
  let x = pi * frequency * $t_integration
  let running = integ(pair_sq * (sin(x) / x)^2)
  let last = length(frequency) - 1
  * beyond the grid the window averages 1 / (2 x^2)
  let beyond = pair_sq[last] / (2 * pi^2 * $t_integration^2 * frequency[last])
  let noise_uv = sqrt($below + running[last] + beyond) * 1e6
  let density_nv_1k = $density_nv_1k
  let density_nv_100k = $density_nv_100k
  print noise_uv density_nv_1k density_nv_100k
end
.endc

.end
