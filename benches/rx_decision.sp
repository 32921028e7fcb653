rx_decision: PAM4 at 2 GBd from a CTLE-like source, sampled and demultiplexed

* SUPPLY AND CLOCKS
* The clocks have the slow corner's edges from the delay line (about 125 ps from 10 to 90%), and
* clk stays high for 560 ps. The lane measured 519 ps at slow, so the rest covers the strobe's duty
* error. A long clk high delays the odd phase toward the next ck2 edge, which is its worst case.
vsupply vdd 0 {vdd}
vclk clk_src 0 PULSE(0 {vdd} 0.44n 150p 150p 410p 1n)
vclkb clkb_src 0 PULSE({vdd} 0 0.44n 150p 150p 410p 1n)
rclk clk_src clk 100
rclkb clkb_src clkb 100
cwclk clk 0 36f
cwclkb clkb 0 36f
* The dividers are reset once so the word phase is known, and the decoder still searches it.
vrst rst_src 0 PWL(0 {vdd} 2.2n {vdd} 2.25n 0)
rrst rst_src rst 200
xdiv_ck2 clk clkb rst ck2 ck2b vdd 0 div2
xdiv_ck4 ck2 ck2b rst ck4 ck4b vdd 0 div2
* Wire loads of the strobe path and the receiver level
cwck2 ck2 0 18f
cwck2b ck2b 0 5f
cwck4 ck4 0 18f
cwck4b ck4b 0 5f

* DATA
* Levels are +-200 and +-66.7 mV differential around 1.25 V, each symbol centred on its sampling edge.
vdata_p datap_src 0 PWL(0.000n 1.28335 0.750n 1.28335 0.810n 1.21665 1.250n 1.21665 1.310n 1.35000 1.750n 1.35000 1.810n 1.15000
+ 2.250n 1.15000 2.310n 1.15000 2.750n 1.15000 2.810n 1.15000 3.250n 1.15000 3.310n 1.28335 3.750n 1.28335
+ 3.810n 1.15000 4.250n 1.15000 4.310n 1.21665 4.750n 1.21665 4.810n 1.15000 5.250n 1.15000 5.310n 1.15000
+ 5.750n 1.15000 5.810n 1.35000 6.250n 1.35000 6.310n 1.35000 6.750n 1.35000 6.810n 1.15000 7.250n 1.15000
+ 7.310n 1.21665 7.750n 1.21665 7.810n 1.15000 8.250n 1.15000 8.310n 1.35000 8.750n 1.35000 8.810n 1.15000
+ 9.250n 1.15000 9.310n 1.15000 9.750n 1.15000 9.810n 1.21665 10.250n 1.21665 10.310n 1.15000
+ 10.750n 1.15000 10.810n 1.35000 11.250n 1.35000 11.310n 1.15000 11.750n 1.15000 11.810n 1.21665
+ 12.250n 1.21665 12.310n 1.15000 12.750n 1.15000 12.810n 1.21665 13.250n 1.21665 13.310n 1.28335
+ 13.750n 1.28335 13.810n 1.35000 14.250n 1.35000 14.310n 1.21665 14.750n 1.21665 14.810n 1.15000
+ 15.250n 1.15000 15.310n 1.28335 15.750n 1.28335 15.810n 1.21665 16.250n 1.21665 16.310n 1.15000
+ 16.750n 1.15000 16.810n 1.21665 17.250n 1.21665 17.310n 1.28335 17.750n 1.28335 17.810n 1.15000
+ 18.250n 1.15000 18.310n 1.15000 18.750n 1.15000 18.810n 1.15000 19.250n 1.15000 19.310n 1.21665
+ 19.750n 1.21665 19.810n 1.35000 20.250n 1.35000 20.310n 1.35000 20.750n 1.35000 20.810n 1.28335
+ 21.250n 1.28335 21.310n 1.35000 21.750n 1.35000 21.810n 1.35000 22.250n 1.35000 22.310n 1.28335
+ 22.750n 1.28335 22.810n 1.28335 23.250n 1.28335 23.310n 1.21665 23.750n 1.21665 23.810n 1.21665
+ 24.250n 1.21665 24.310n 1.21665 24.750n 1.21665 24.810n 1.15000 25.250n 1.15000 25.310n 1.28335
+ 25.750n 1.28335 25.810n 1.35000 26.250n 1.35000 26.310n 1.28335 26.750n 1.28335 26.810n 1.35000
+ 27.250n 1.35000 27.310n 1.28335 27.750n 1.28335 27.810n 1.15000 28.250n 1.15000 28.310n 1.15000
+ 28.750n 1.15000 28.810n 1.35000 29.250n 1.35000 29.310n 1.21665 29.750n 1.21665 29.810n 1.28335
+ 30.250n 1.28335 30.310n 1.21665 30.750n 1.21665 30.810n 1.35000 31.250n 1.35000 31.310n 1.35000
+ 31.750n 1.35000 31.810n 1.15000)
vdata_n datan_src 0 PWL(0.000n 1.21665 0.750n 1.21665 0.810n 1.28335 1.250n 1.28335 1.310n 1.15000 1.750n 1.15000 1.810n 1.35000
+ 2.250n 1.35000 2.310n 1.35000 2.750n 1.35000 2.810n 1.35000 3.250n 1.35000 3.310n 1.21665 3.750n 1.21665
+ 3.810n 1.35000 4.250n 1.35000 4.310n 1.28335 4.750n 1.28335 4.810n 1.35000 5.250n 1.35000 5.310n 1.35000
+ 5.750n 1.35000 5.810n 1.15000 6.250n 1.15000 6.310n 1.15000 6.750n 1.15000 6.810n 1.35000 7.250n 1.35000
+ 7.310n 1.28335 7.750n 1.28335 7.810n 1.35000 8.250n 1.35000 8.310n 1.15000 8.750n 1.15000 8.810n 1.35000
+ 9.250n 1.35000 9.310n 1.35000 9.750n 1.35000 9.810n 1.28335 10.250n 1.28335 10.310n 1.35000
+ 10.750n 1.35000 10.810n 1.15000 11.250n 1.15000 11.310n 1.35000 11.750n 1.35000 11.810n 1.28335
+ 12.250n 1.28335 12.310n 1.35000 12.750n 1.35000 12.810n 1.28335 13.250n 1.28335 13.310n 1.21665
+ 13.750n 1.21665 13.810n 1.15000 14.250n 1.15000 14.310n 1.28335 14.750n 1.28335 14.810n 1.35000
+ 15.250n 1.35000 15.310n 1.21665 15.750n 1.21665 15.810n 1.28335 16.250n 1.28335 16.310n 1.35000
+ 16.750n 1.35000 16.810n 1.28335 17.250n 1.28335 17.310n 1.21665 17.750n 1.21665 17.810n 1.35000
+ 18.250n 1.35000 18.310n 1.35000 18.750n 1.35000 18.810n 1.35000 19.250n 1.35000 19.310n 1.28335
+ 19.750n 1.28335 19.810n 1.15000 20.250n 1.15000 20.310n 1.15000 20.750n 1.15000 20.810n 1.21665
+ 21.250n 1.21665 21.310n 1.15000 21.750n 1.15000 21.810n 1.15000 22.250n 1.15000 22.310n 1.21665
+ 22.750n 1.21665 22.810n 1.21665 23.250n 1.21665 23.310n 1.28335 23.750n 1.28335 23.810n 1.28335
+ 24.250n 1.28335 24.310n 1.28335 24.750n 1.28335 24.810n 1.35000 25.250n 1.35000 25.310n 1.21665
+ 25.750n 1.21665 25.810n 1.15000 26.250n 1.15000 26.310n 1.21665 26.750n 1.21665 26.810n 1.15000
+ 27.250n 1.15000 27.310n 1.21665 27.750n 1.21665 27.810n 1.35000 28.250n 1.35000 28.310n 1.35000
+ 28.750n 1.35000 28.810n 1.15000 29.250n 1.15000 29.310n 1.28335 29.750n 1.28335 29.810n 1.21665
+ 30.250n 1.21665 30.310n 1.28335 30.750n 1.28335 30.810n 1.15000 31.250n 1.15000 31.310n 1.15000
+ 31.750n 1.15000 31.810n 1.35000)
rdata_p datap_src inp 1.5k
rdata_n datan_src inn 1.5k
cload_p inp 0 20f
cload_n inn 0 20f

* THRESHOLD CODES
* Bottom, middle and top are codes 12, 32 and 52 on both phases, from -139 to -126 mV, 0 and
* +127 to +140 mV over the corners, halfway between the levels.
vcode0_0 k0c0 0 0
vcode0_1 k0c1 0 0
vcode0_2 k0c2 0 {vdd}
vcode0_3 k0c3 0 {vdd}
vcode0_4 k0c4 0 0
vcode0_5 k0c5 0 0
vcode1_0 k1c0 0 0
vcode1_1 k1c1 0 0
vcode1_2 k1c2 0 0
vcode1_3 k1c3 0 0
vcode1_4 k1c4 0 0
vcode1_5 k1c5 0 {vdd}
vcode2_0 k2c0 0 0
vcode2_1 k2c1 0 0
vcode2_2 k2c2 0 {vdd}
vcode2_3 k2c3 0 0
vcode2_4 k2c4 0 {vdd}
vcode2_5 k2c5 0 {vdd}
vcode3_0 k3c0 0 0
vcode3_1 k3c1 0 0
vcode3_2 k3c2 0 {vdd}
vcode3_3 k3c3 0 {vdd}
vcode3_4 k3c4 0 0
vcode3_5 k3c5 0 0
vcode4_0 k4c0 0 0
vcode4_1 k4c1 0 0
vcode4_2 k4c2 0 0
vcode4_3 k4c3 0 0
vcode4_4 k4c4 0 0
vcode4_5 k4c5 0 {vdd}
vcode5_0 k5c0 0 0
vcode5_1 k5c1 0 0
vcode5_2 k5c2 0 {vdd}
vcode5_3 k5c3 0 0
vcode5_4 k5c4 0 {vdd}
vcode5_5 k5c5 0 {vdd}

* DECISION PATH
.include $ROOT/analog/rx_decision.spice
xdut inp inn clk clkb ck2 ck4
+ k0c0 k0c1 k0c2 k0c3 k0c4 k0c5
+ k1c0 k1c1 k1c2 k1c3 k1c4 k1c5
+ k2c0 k2c1 k2c2 k2c3 k2c4 k2c5
+ k3c0 k3c1 k3c2 k3c3 k3c4 k3c5
+ k4c0 k4c1 k4c2 k4c3 k4c4 k4c5
+ k5c0 k5c1 k5c2 k5c3 k5c4 k5c5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rx_decision
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

* SMALL OVERDRIVE CASE
* A second decision path sees 20 mV around the middle threshold, four symbols of +1 and two of -1
* in turn. Each phase then has a +1 after a -1 every 3 ns, on alternate ck2 edges, and both bits
* change on one middle decision. Its clocks have the slow_cold lane's clk high time (519 to 531 ps
* at delay code 58) with clkb its complement, as the delay line's splitter gives them.
vclk_small clk_small_src 0 PULSE(0 {vdd} 0.44n 150p 150p 381p 1n)
vclkb_small clkb_small_src 0 PULSE({vdd} 0 0.44n 150p 150p 381p 1n)
rclk_small clk_small_src clk_small 100
rclkb_small clkb_small_src clkb_small 100
cwclk_small clk_small 0 36f
cwclkb_small clkb_small 0 36f
xdiv_ck2_small clk_small clkb_small rst ck2_small ck2b_small vdd 0 div2
xdiv_ck4_small ck2_small ck2b_small rst ck4_small ck4b_small vdd 0 div2
cwck2_small ck2_small 0 18f
cwck2b_small ck2b_small 0 5f
cwck4_small ck4_small 0 18f
cwck4b_small ck4b_small 0 5f
vsmall_p small_p_src 0 PULSE(1.24 1.26 1.25n 60p 60p 1.94n 3n)
vsmall_n small_n_src 0 PULSE(1.26 1.24 1.25n 60p 60p 1.94n 3n)
rsmall_p small_p_src inp_small 1.5k
rsmall_n small_n_src inn_small 1.5k
cload_small_p inp_small 0 20f
cload_small_n inn_small 0 20f
xsmall inp_small inn_small clk_small clkb_small ck2_small ck4_small
+ k0c0 k0c1 k0c2 k0c3 k0c4 k0c5
+ k1c0 k1c1 k1c2 k1c3 k1c4 k1c5
+ k2c0 k2c1 k2c2 k2c3 k2c4 k2c5
+ k3c0 k3c1 k3c2 k3c3 k3c4 k3c5
+ k4c0 k4c1 k4c2 k4c3 k4c4 k4c5
+ k5c0 k5c1 k5c2 k5c3 k5c4 k5c5
+ sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11 sq12 sq13 sq14 sq15 vdd 0 rx_decision
csq0 sq0 0 5f
csq1 sq1 0 5f
csq2 sq2 0 5f
csq3 sq3 0 5f
csq4 sq4 0 5f
csq5 sq5 0 5f
csq6 sq6 0 5f
csq7 sq7 0 5f
csq8 sq8 0 5f
csq9 sq9 0 5f
csq10 sq10 0 5f
csq11 sq11 0 5f
csq12 sq12 0 5f
csq13 sq13 0 5f
csq14 sq14 0 5f
csq15 sq15 0 5f

.control
set num_threads=1
option klu
save v(vdd) v(ck4) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(ck4_small) v(clkb_small) v(xsmall.xdemux_odd_lsb.dd) v(xsmall.xdemux_odd_lsb.ck2_l) v(sq0) v(sq1) v(sq2) v(sq3) v(sq4) v(sq5) v(sq6) v(sq7) v(sq8) v(sq9) v(sq10) v(sq11) v(sq12) v(sq13) v(sq14) v(sq15)
tran 2p 42.0n 0 5p
let half = 0.5*v(vdd)[0]

* WORDS
* Each word is read 2 ns after a ck4 rising edge, halfway between updates. Reading starts after
* 5 ns, because until then the demux still holds words captured before the reset ended.
meas tran first_edge WHEN v(ck4)=$&half RISE=1 TD=5n
let nwords = floor((42.0n - first_edge - 2.1n)/4n) + 1
set symbols_read = ( )
let word = 0
while word lt nwords
  let t_read = first_edge + 2n + 4n*word
  let lane = 0
  while lane lt 4
    let index = lane
    meas tran even_msb FIND v(q{$&index}) AT=$&t_read
    let index = lane + 4
    meas tran even_lsb FIND v(q{$&index}) AT=$&t_read
    let index = lane + 8
    meas tran odd_msb FIND v(q{$&index}) AT=$&t_read
    let index = lane + 12
    meas tran odd_lsb FIND v(q{$&index}) AT=$&t_read
    let even_symbol = 2*(even_msb gt half) + (even_lsb gt half)
    let odd_symbol = 2*(odd_msb gt half) + (odd_lsb gt half)
    set symbols_read = ( $symbols_read $&even_symbol $&odd_symbol )
    let lane = lane + 1
  end
  let word = word + 1
end
compose decoded values $symbols_read

* COMPARE
* Decoded symbol i is matched with sent symbol i + shift, and the shift with fewest errors wins.
compose sent values 2 1 3 0 0 0 2 0 1 0 0 3 3 0 1 0 3 0 0 1 0 3 0 1 0 1 2 3 1 0 2 1 0 1 2 0 0 0 1 3 3 2 3 3 2 2 1 1 1 0 2 3 2 3 2 0 0 3 1 2 1 3 3 0
let nsent = 64
let ndecoded = length(decoded)
let best = 1000
let best_shift = -100
let best_compared = 0
let shift = -8
while shift le 8
  let errors = 0
  let compared = 0
  let i = 0
  while i lt ndecoded
    let j = i + shift
    if (j ge 0) & (j lt nsent)
      let got = decoded[$&i]
      let want = sent[$&j]
      let errors = errors + (got ne want)
      let compared = compared + 1
    end
    let i = i + 1
  end
  if (errors lt best) & (compared ge 48)
    let best = errors
    let best_shift = shift
    let best_compared = compared
  end
  let shift = shift + 1
end

* ERRORS BY PHASE
* Decoded symbols alternate even and odd, starting with even.
let even_errors = 0
let odd_errors = 0
let i = 0
while i lt ndecoded
  let j = i + best_shift
  if (j ge 0) & (j lt nsent)
    let got = decoded[$&i]
    let want = sent[$&j]
    if (i - 2*floor(i/2)) eq 0
      let even_errors = even_errors + (got ne want)
    else
      let odd_errors = odd_errors + (got ne want)
    end
  end
  let i = i + 1
end
if best_compared gt 0
  echo "symbol_shift = $&best_shift"
  echo "symbols = $&best_compared"
  echo "errors = $&best"
  echo "even_errors = $&even_errors"
  echo "odd_errors = $&odd_errors"
else
  echo "no shift compares 48 decoded symbols, so the error counts are not given"
end

* SMALL OVERDRIVE WORDS
meas tran small_first_edge WHEN v(ck4_small)=$&half RISE=1 TD=5n
let nwords = floor((42.0n - small_first_edge - 2.1n)/4n) + 1
set small_read = ( )
let word = 0
while word lt nwords
  let t_read = small_first_edge + 2n + 4n*word
  let lane = 0
  while lane lt 4
    let index = lane
    meas tran even_msb FIND v(sq{$&index}) AT=$&t_read
    let index = lane + 4
    meas tran even_lsb FIND v(sq{$&index}) AT=$&t_read
    let index = lane + 8
    meas tran odd_msb FIND v(sq{$&index}) AT=$&t_read
    let index = lane + 12
    meas tran odd_lsb FIND v(sq{$&index}) AT=$&t_read
    let even_symbol = 2*(even_msb gt half) + (even_lsb gt half)
    let odd_symbol = 2*(odd_msb gt half) + (odd_lsb gt half)
    set small_read = ( $small_read $&even_symbol $&odd_symbol )
    let lane = lane + 1
  end
  let word = word + 1
end
compose small_decoded values $small_read

* SMALL OVERDRIVE COMPARE
compose small_sent values 2 2 2 2 1 1 2 2 2 2 1 1 2 2 2 2 1 1 2 2 2 2 1 1 2 2 2 2 1 1 2 2 2 2 1 1 2 2 2 2 1 1 2 2 2 2 1 1 2 2 2 2 1 1 2 2 2 2 1 1 2 2 2 2 1 1
let nsent = length(small_sent)
let ndecoded = length(small_decoded)
let best = 1000
let best_shift = -100
let best_compared = 0
let shift = -8
while shift le 8
  let errors = 0
  let compared = 0
  let i = 0
  while i lt ndecoded
    let j = i + shift
    if (j ge 0) & (j lt nsent)
      let got = small_decoded[$&i]
      let want = small_sent[$&j]
      let errors = errors + (got ne want)
      let compared = compared + 1
    end
    let i = i + 1
  end
  if (errors lt best) & (compared ge 48)
    let best = errors
    let best_shift = shift
    let best_compared = compared
  end
  let shift = shift + 1
end

* ODD +1 AFTER -1
let rise_symbols = 0
let rise_passed = 0
let i = 1
while i lt ndecoded
  let j = i + best_shift
  if (j ge 2) & (j lt nsent)
    let got = small_decoded[$&i]
    let want = small_sent[$&j]
    let k = j - 2
    let before = small_sent[$&k]
    if (want eq 2) & (before eq 1)
      let rise_symbols = rise_symbols + 1
      let rise_passed = rise_passed + (got eq want)
    end
  end
  let i = i + 2
end

* ODD LSB LEAD OVER ITS CAPTURE EDGE
* The lead of every odd lsb change is taken from the demux latch output to its ck2 edge inside
* the demux, the first edge 300 ps or more after the clkb edge that decided it, so a late lsb
* gives a negative lead. A failed measure keeps the value set before it, so each time starts at 0
* and an edge that is not found reads as 0.
let lead_least = 1
let leads = 0
let missed = 0
let edge = 9
while edge le 36
  let decide_time = 0
  let lsb_change = 0
  let capture_time = 0
  meas tran decide_time WHEN v(clkb_small)=$&half RISE=$&edge
  let capture_from = decide_time + 300p
  meas tran lsb_change WHEN v(xsmall.xdemux_odd_lsb.dd)=$&half CROSS=1 TD=$&decide_time
  meas tran capture_time WHEN v(xsmall.xdemux_odd_lsb.ck2_l)=$&half CROSS=1 TD=$&capture_from
  if decide_time eq 0
    let missed = missed + 1
  else
    if (lsb_change gt decide_time) & (lsb_change lt (decide_time + 1n))
      if capture_time gt 0
        let lead = capture_time - lsb_change
        if lead lt lead_least
          let lead_least = lead
        end
        let leads = leads + 1
      else
        let missed = missed + 1
      end
    end
  end
  let edge = edge + 1
end
if best_compared gt 0
  echo "small_symbols = $&best_compared"
  echo "small_errors = $&best"
  echo "odd_rise_symbols = $&rise_symbols"
  echo "odd_rise_passed = $&rise_passed"
else
  echo "no shift compares 48 small-overdrive symbols, so their error counts are not given"
end
echo "odd_lsb_leads = $&leads"
if missed gt 0
  echo "$&missed odd lsb decisions have no clkb_small or ck2_l edge, so odd_lsb_lead_ps is not given"
else
  if leads gt 0
    let lead_ps = 1e12*lead_least
    echo "odd_lsb_lead_ps = $&lead_ps"
  else
    echo "the odd lsb never changes within 1 ns of a clkb_small edge, so odd_lsb_lead_ps is not given"
  end
end
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
