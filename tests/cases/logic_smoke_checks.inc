* SMOKE CHECKS
* Shared by the RTL and the gate-level smoke decks. Codes are read in the middle of each cycle 9.
* rst_n rises at 20 us and the synchroniser releases at the second edge, so cycle 0 first starts at 250 us.
.control
save v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(ready) v(vdd)
+ v(xdut.sample) v(xdut.track) v(xdut.strobe)
tran 1u $&stop_time
let half = v(vdd)[0] / 2

meas tran track_first max v(xdut.track) from=255u to=295u
meas tran track_after max v(xdut.track) from=305u to=1.245m
meas tran sample_first min v(xdut.sample) from=255u to=345u
meas tran sample_after max v(xdut.sample) from=355u to=1.245m
let strobe_eighth = 0
let strobe_ninth = 0
meas tran strobe_eighth when v(xdut.strobe)=$&half rise=8
meas tran strobe_ninth when v(xdut.strobe)=$&half rise=9

let level = v(vdd)[0]
let errors = 0
if track_first lt 0.95 * level
  let errors = errors + 1
end
if track_after gt 0.05 * level
  let errors = errors + 1
end
if sample_first lt 0.95 * level
  let errors = errors + 1
end
if sample_after gt 0.05 * level
  let errors = errors + 1
end
if abs(strobe_eighth - 1.1m) gt 1u
  let errors = errors + 1
end
if abs(strobe_ninth - 1.4m) gt 1u
  let errors = errors + 1
end

* The measures live in the transient plot, so the error count is carried over in a variable.
set errors_before = $&errors
linearize
let errors = $errors_before
let half = v(vdd)[0] / 2

let step = time[1] - time[0]
let conversion = 0
while conversion lt $&conversions
  let at = floor((1.2m + conversion * 1m) / step + 0.5)
  let after = floor((1.3m + conversion * 1m) / step + 0.5)
  let code = 128 * (v(data7)[at] gt half) + 64 * (v(data6)[at] gt half) + 32 * (v(data5)[at] gt half) + 16 * (v(data4)[at] gt half) + 8 * (v(data3)[at] gt half) + 4 * (v(data2)[at] gt half) + 2 * (v(data1)[at] gt half) + (v(data0)[at] gt half)
  echo "code$&conversion = $&code"
  if code ne expected[conversion]
    let errors = errors + 1
  end
  if v(ready)[at] lt half
    let errors = errors + 1
  end
  if v(ready)[after] gt half
    let errors = errors + 1
  end
  let conversion = conversion + 1
end
echo "smoke_errors = $&errors"
.endc
