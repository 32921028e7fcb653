slicer_trim: binary trim search of a slicer's threshold DAC at three thresholds, with mismatch

.include $ROOT/analog/rx_front.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
iref vdd iref dc 100u
xrref iref 0 0 sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
cref iref 0 50f

* PADS
* The pads sit at the driver's common mode behind the channel's 50 ohm a side, and the control
* section moves them apart to set the slicer input.
vpadp padp_src 0 dc {vdd/2}
vpadn padn_src 0 dc {vdd/2}
xrpadp padp_src padp sky130_fd_pr__res_generic_po w=2 l=2 $ 50 ohm with its heads
xrpadn padn_src padn sky130_fd_pr__res_generic_po w=2 l=2

* FRONT END
* Termination trim 4 and boost 4. The slicer sees the CTLE's own output resistance and common mode,
* which move with the corner.
xfront padp padn lo lo hi lo lo hi iref slicep slicen vdd 0 rx_front
cwslp slicep 0 20f
cwsln slicen 0 20f

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0.1n 30p 30p 470p 1n)
xrclk clk_src clk sky130_fd_pr__res_generic_po w=1 l=2 $ 100 ohm
cwck clk 0 16f

* CODE BITS
vcode0 c0_src 0 dc 0
vcode1 c1_src 0 dc 0
vcode2 c2_src 0 dc 0
vcode3 c3_src 0 dc 0
vcode4 c4_src 0 dc 0
vcode5 c5_src 0 dc 0
xrcode0 c0_src c0 sky130_fd_pr__res_generic_po w=1 l=4 $ 200 ohm
xrcode1 c1_src c1 sky130_fd_pr__res_generic_po w=1 l=4
xrcode2 c2_src c2 sky130_fd_pr__res_generic_po w=1 l=4
xrcode3 c3_src c3 sky130_fd_pr__res_generic_po w=1 l=4
xrcode4 c4_src c4 sky130_fd_pr__res_generic_po w=1 l=4
xrcode5 c5_src c5 sky130_fd_pr__res_generic_po w=1 l=4

* SLICER, DAC AND DECODER
* The slicer drives the decoder's t1 input as the middle slicer does in the lane.
xdac c0 c1 c2 c3 c4 c5 refp refn vdd 0 thr_dac
xslice slicep slicen refp refn clk t1 t1b vdd 0 slicer
cwt1 t1 0 5f
xdecode hi t1 lo msb lsb vdd 0 therm_dec
cwmsb msb 0 8f
cwlsb lsb 0 8f

.csparam rail = {vdd}
.csparam common = {vdd/2}

.control
set num_threads=1

* Gmin stepping fails at ff and -40 C and costs about 2 s an operating point before source stepping
* finds it, so it is turned off and a point that Newton misses goes straight to source stepping.
* Device bypass skips the DAC's static switches and saves a fifth of the run. KLU is not used:
* with it source stepping failed at fast in 16 of 20 samples and the fallback doubled their cost.
option noinit gminsteps=0 bypass=1
save v(slicep) v(slicen) v(t1)

* SEARCH STATE
* Cases 0 to 2 trim to the bottom, middle and top thresholds and then find the trip point at the
* code that the search chose.
setplot const
let targets = vector(3)
let targets[0] = -0.133
let targets[1] = 0
let targets[2] = 0.133
let trips = vector(3)
let codes = vector(3)
let found = vector(3)
let unsettled = 0
let gain = 0
let zero = 0
let level = 0
let pad = 0
let held = 1
let case = 0
let target = 0
let code = 0
let trial = 0
let centre = 0
let low = 0
let high = 0
let low_input = 0
let high_input = 0
let step = 0
let last = 0
let extended = 0
let decision = 0
let input = 0

* CTLE DC GAIN
let const.level = common + 0.05
alter vpadp dc = $&level
let const.level = common - 0.05
alter vpadn dc = $&level
op
let const.high_input = v(slicep) - v(slicen)
let const.level = common - 0.05
alter vpadp dc = $&level
let const.level = common + 0.05
alter vpadn dc = $&level
op
let const.low_input = v(slicep) - v(slicen)
let const.gain = (high_input - low_input)/0.2
let const.zero = (high_input + low_input)/2
destroy all

while case lt 3
  let const.target = targets[$&case]

  * HOLD THE TARGET
  * Two Newton steps on the pads with the small-signal gain take out the CTLE's compression.
  if target ne held
    let const.pad = (target - zero)/gain
    let const.step = 0
    while step lt 2
      let const.level = common + pad/2
      alter vpadp dc = $&level
      let const.level = common - pad/2
      alter vpadn dc = $&level
      op
      let const.pad = pad + (target - v(slicep) + v(slicen))/gain
      destroy all
      let const.step = step + 1
    end
    let const.centre = pad
    let const.held = target
  end

  * SEARCH
  * Six trial codes MSB first with the input at the target, then five halvings of the input span
  * at the chosen code.
  let const.code = 0
  let const.step = 0
  let const.last = 11
  let const.low = centre - 0.0128/gain
  let const.high = centre + 0.0128/gain
  let const.low_input = 1
  let const.high_input = 1
  let const.extended = 0
  while step lt last
    let const.trial = code
    let const.pad = (low + high)/2
    if step lt 6
      let const.trial = code + 2^(5 - step)
      let const.pad = centre
    end
    * Every decision starts from the operating point at its code, so the DAC has settled as it
    * has when the logic counts decisions after a code change.
    foreach bit 0 1 2 3 4 5
      let const.level = rail*(floor(trial/2^$bit) % 2)
      alter vcode$bit dc = $&level
    end
    let const.level = common + pad/2
    alter vpadp dc = $&level
    let const.level = common - pad/2
    alter vpadn dc = $&level
    tran 10p 3n 0 250p

    * THIRD DECISION
    * The first two decisions are dropped. The slicer's tails start from the operating point near
    * 1.1 V, not from their recharge during reset, and this moved the trip point by 5 mV at fast.
    * Within about 1 mV of the trip point later decisions alternate, so the third is as good as a
    * majority, and the run ends there because the transient sets most of the cost. q is read after
    * the clock falls, while the SR latch holds it until the next edge.
    let window = (time ge 2.65n) & (time le 3n)
    let highest = vecmax(v(t1)*window)
    let lowest = vecmin(v(t1)*window + 2*rail*(1 - window))
    let const.decision = (lowest gt rail/2)
    let const.unsettled = unsettled + ((lowest lt rail/2) & (highest gt rail/2))
    let const.input = v(slicep)[0] - v(slicen)[0]
    destroy all

    if step lt 6
      if decision
        let const.code = trial
      end
    else
      if decision
        let const.high = pad
        let const.high_input = input
      else
        let const.low = pad
        let const.low_input = input
      end
    end
    let const.step = step + 1

    * A trip point outside the span moves the span 100 mV past its untried end, once.
    if (step eq last) & (extended eq 0) & ((low_input gt 0.5) | (high_input gt 0.5))
      if low_input gt 0.5
        let const.low = high - 0.1/gain
      else
        let const.high = low + 0.1/gain
      end
      let const.last = last + 7
      let const.extended = 1
    end
  end

  * A span end that never decided keeps its marker of 1 V, which no trip point can have.
  let const.codes[$&case] = code
  let const.trips[$&case] = (low_input + high_input)/2
  let const.found[$&case] = (low_input lt 0.5) & (high_input lt 0.5)
  let const.case = case + 1
end

* FIGURES
if unsettled gt 0
  echo "the slicer output was still moving after the clock fell in $&unsettled reads"
end
let worst = 0
let case = 0
foreach name bottom middle top
  if found[$&case]
    let residual = 1000*(trips[$&case] - targets[$&case])
    let target_mv = 1000*targets[$&case]
    let code = codes[$&case]
    echo "target_{$name}_mv = $&target_mv"
    echo "code_{$name} = $&code"
    echo "residual_{$name}_mv = $&residual"
    let worst = max(worst, abs(residual))
  else
    echo "the $name trip point lies beyond 112.8 mV of its target, so it has no residual"
    let worst = 1000
  end
  let case = case + 1
end
if worst lt 1000
  echo "residual_mv = $&worst"
else
  echo "residual_mv is not given because a trip point was not found"
end
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
