* CODES
* Included inside a deck's .control after linearize, with expected holding one code a conversion.
* Data and ready are read in the middle of cycle 9, at N + 1.2 ms for conversion N.
* The first conversion enters cycle 0 at 250 us, the third clock edge after rst_n rises.
let code = expected * 0
let readyok = expected * 0
let step = time[1] - time[0]
let conversion = 0
while conversion lt length(expected)
  let at = floor((1.2m + conversion * 1m) / step + 0.5)
  let half = v(vdd)[at] / 2
  let code[conversion] = 128 * (v(data7)[at] gt half) + 64 * (v(data6)[at] gt half) + 32 * (v(data5)[at] gt half) + 16 * (v(data4)[at] gt half) + 8 * (v(data3)[at] gt half) + 4 * (v(data2)[at] gt half) + 2 * (v(data1)[at] gt half) + (v(data0)[at] gt half)
  let readyok[conversion] = v(ready)[at] gt half
  let value = code[conversion]
  echo "code_$&conversion = $&value"
  let conversion = conversion + 1
end
