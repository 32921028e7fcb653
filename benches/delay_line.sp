delay_line: strobe limiter, delay line and slicer clock load at every code

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd vbn 100u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16

* STROBE FROM THE CTLE
vsp sp 0 sin(1.25 0.075 1G)
vsn sn 0 sin(1.25 -0.075 1G)
rsp sp inp 1.5k
rsn sn inn 1.5k
xlim inp inn clk clkb corrp corrn vdd 0 strobe_rx
cwclk clk 0 5f
cwclkb clkb 0 10f

* DUTY TRIM
* Held at its power-up code 8.
xtrim corrp corrn 0 0 0 vdd vbn vdd 0 duty_trim

* DELAY LINE
xline clk out outb c0 c1 c2 c3 c4 c5 c6 vdd 0 delay_line
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0

* CLOCK LOAD
* Three slicer clock pins (about 16 fF each), one divider clock pin and 20 fF of wire a side.
cout out 0 72f
coutb outb 0 72f

.control
set num_threads=1
setplot const
let dly = vector(128)
let fig = vector(3)
let failed = 0

* CODE 0
* The insertion delay is longer than a period, so it is taken in four hops of less than a period.
* The limiter needs a few ns to settle its duty cycle after the operating point.
tran 2p 10n 0 10p
let vmid = v(vdd)[0]/2
let fig[0] = vmid
let h0 = 0
let h1 = 0
let h2 = 0
let h3 = 0
let h4 = 0
let g3 = 0
let hb = 0
meas tran h0 when v(clk)=$&vmid rise=1 td=6n
meas tran h1 when v(xline.n16)=$&vmid rise=1 td=h0
meas tran h2 when v(xline.n30)=$&vmid rise=1 td=h1
meas tran h4 when v(xline.n44)=$&vmid rise=1 td=h2
meas tran h3 when v(out)=$&vmid rise=1 td=h4
meas tran g3 when v(out)=$&vmid fall=1 td=h3
let start = h3 - 0.3e-9
meas tran hb when v(outb)=$&vmid fall=1 td=$&start
if h0*h1*h2*h3*h4*g3*hb = 0
  let failed = 1
end
let dly[0] = h3 - h0
let fig[1] = (g3 - h3 - 0.5e-9)*1e12
let fig[2] = (hb - h3)*1e12
destroy all

* CODES 1 TO 127
* Each code gets its own run, as long as its delay needs. The edge launched in the second period is
* measured, because the line starts with its nodes near mid-supply and the first edge runs up to 110 ps fast.
* At slow_cold that edge leaves the limiter as late as 1.34 ns, so each run lasts 1.8 ns past the last delay.
let code = 1
while code < 128
  let vmid = fig[0]
  let prev = dly[code - 1]
  let bit = 0
  while bit < 7
    let level = (floor(code / 2^bit) - 2*floor(code / 2^(bit + 1))) * 2 * vmid
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  let stop = prev + 1.8e-9
  tran 2p $&stop 0 10p
  let ti = 0
  let to = 0
  meas tran ti when v(clk)=$&vmid rise=1 td=0.9n
  let window = ti + prev - 0.4e-9
  meas tran to when v(out)=$&vmid rise=1 td=$&window
  if ti*to = 0
    let failed = 1
  end
  let dly[code] = to - ti
  destroy all
  let code = code + 1
end

* FIGURES
if failed = 0
  let step = dly[1,127] - dly[0,126]
  let step_max = vecmax(step)*1e12
  let step_min = vecmin(step)*1e12
  let range = (dly[127] - dly[0])*1e12
  let delay0 = dly[0]*1e12
  let duty = fig[1]
  let skew = fig[2]
  echo "step_max_ps = $&step_max"
  echo "step_min_ps = $&step_min"
  echo "range_ps = $&range"
  echo "delay0_ps = $&delay0"
  echo "duty_error_ps = $&duty"
  echo "skew_ps = $&skew"
  let delay_ps = dly*1e12
  print delay_ps
else
  echo "delay_line: a measurement failed"
end
.endc
.end
