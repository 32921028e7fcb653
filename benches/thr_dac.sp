thr_dac: one-code settling, transfer, kickback and supply of the threshold DAC into its slicer

* SUPPLIES AND CLOCK
vsupply vdd 0 {vdd}
vdac vdd_dac 0 {vdd}
vclk clk_src 0 PULSE(0 {vdd} 0.5n 30p 30p 470p 1n)
rclk clk_src clk 100

* SLICER INPUT
* A six-symbol PAM4 pattern at one symbol a clock keeps the decisions mixed at every code tried.
vin_p inp_src 0 PWL(0 1.35 0.05n 1.35 1n 1.35 1.05n 1.21665 2n 1.21665 2.05n 1.15 3n 1.15 3.05n 1.28335 4n 1.28335 4.05n 1.35 5n 1.35 5.05n 1.15 6n 1.15 6.05n 1.35 r=0.05n)
vin_n inn_src 0 PWL(0 1.15 0.05n 1.15 1n 1.15 1.05n 1.28335 2n 1.28335 2.05n 1.35 3n 1.35 3.05n 1.21665 4n 1.21665 4.05n 1.15 5n 1.15 5.05n 1.35 6n 1.35 6.05n 1.15 r=0.05n)
rin_p inp_src inp 1.5k
rin_n inn_src inn 1.5k
cwire_p inp 0 20f
cwire_n inn 0 20f

* CODE
* Each run holds code first, steps to second at 5 ns and to third 80 ns later.
.param first0=0 first1=0 first2=0 first3=0 first4=0 first5=0
.param second0=0 second1=0 second2=0 second3=0 second4=0 second5=0
.param third0=0 third1=0 third2=0 third3=0 third4=0 third5=0
vcode0 c0_src 0 dc 0 pwl(0 {first0} 5n {first0} 5.05n {second0} 85n {second0} 85.05n {third0})
vcode1 c1_src 0 dc 0 pwl(0 {first1} 5n {first1} 5.05n {second1} 85n {second1} 85.05n {third1})
vcode2 c2_src 0 dc 0 pwl(0 {first2} 5n {first2} 5.05n {second2} 85n {second2} 85.05n {third2})
vcode3 c3_src 0 dc 0 pwl(0 {first3} 5n {first3} 5.05n {second3} 85n {second3} 85.05n {third3})
vcode4 c4_src 0 dc 0 pwl(0 {first4} 5n {first4} 5.05n {second4} 85n {second4} 85.05n {third4})
vcode5 c5_src 0 dc 0 pwl(0 {first5} 5n {first5} 5.05n {second5} 85n {second5} 85.05n {third5})
rcode0 c0_src c0 200
rcode1 c1_src c1 200
rcode2 c2_src c2 200
rcode3 c3_src c3 200
rcode4 c4_src c4 200
rcode5 c5_src c5 200

* DAC AND SLICER
xdac c0 c1 c2 c3 c4 c5 refp refn vdd_dac 0 thr_dac
xslice inp inn refp refn clk q qb vdd 0 slicer
cq q 0 10f
cqb qb 0 2f

.control
set num_threads=1
op
let rail = v(vdd)
set rail = "$&rail"

* TRANSFER
* Every code at DC with the slicer in reset. The supply figure is the DAC's own, worst over the codes.
set step_min = 1
set step_max = -1
set supply = 0
set values = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach bit 0 1 2 3 4 5
    let level = $rail*(floor($code/2^$bit) % 2)
    alter vcode$bit dc = $&level
  end
  op
  let threshold = v(refp) - v(refn)
  let supply = max($supply, -i(vdac))
  set supply = "$&supply"
  if $code gt 0
    let step = threshold - $previous
    let step_min = min($step_min, step)
    let step_max = max($step_max, step)
    set step_min = "$&step_min"
    set step_max = "$&step_max"
  else
    set lowest = "$&threshold"
  end
  set previous = "$&threshold"
  set values = ( $values $&threshold )
  echo "code $code: $&threshold V"
end
let band = abs($previous - $lowest)/63/4
set band = "$&band"

* STEPS
* Across the middle carry both ways, then one step at each end of the range. Each step is measured
* against the DC values of its codes, and counts only if it stays within a quarter step of its final
* value over the window's last 10 ns. The time constant is where the worst step last stands 1/e of its
* height from its final value. Kickback is the peak-to-peak ripple over those last 10 ns, which also
* holds what is left of the step at the slow corners.
set firsts = ( 31 0 63 )
set seconds = ( 32 1 62 )
set thirds = ( 31 1 62 )
set stops = ( 165n 85n 85n )
set settle = 0
set tau = 0
set kick = 0
set steps = 0
save v(refp) v(refn)
foreach run 1 2 3
  foreach bit 0 1 2 3 4 5
    let level = $rail*(floor($firsts[$run]/2^$bit) % 2)
    alterparam first$bit = $&level
    let level = $rail*(floor($seconds[$run]/2^$bit) % 2)
    alterparam second$bit = $&level
    let level = $rail*(floor($thirds[$run]/2^$bit) % 2)
    alterparam third$bit = $&level
  end
  reset
  tran 100p $stops[$run]
  let threshold = v(refp) - v(refn)
  set codes = ( $firsts[$run] $seconds[$run] $thirds[$run] )
  let last = 1
  if $seconds[$run] ne $thirds[$run]
    let last = 2
  end
  let window = 0
  while window lt last
    let index = window + 1
    set index = "$&index"
    let index = $codes[$index] + 1
    set index = "$&index"
    let start = $values[$index]
    let index = window + 2
    set index = "$&index"
    let index = $codes[$index] + 1
    set index = "$&index"
    let target = $values[$index]

    let t_edge = 5n + 80n*window
    let t_before = t_edge - 4n
    let t_end = t_edge + 80n
    let t_tail = t_end - 10n
    let before = -1e3
    let t_band = -1
    let t_tau = -1
    let late = 1
    let high = -1e3
    let low = 1e3
    let error = abs(threshold - target)
    let e_level = abs(target - start)/exp(1)
    meas tran before AVG threshold FROM=$&t_before TO=$&t_edge
    meas tran t_band WHEN error=$band FALL=LAST FROM=$&t_edge TO=$&t_end
    meas tran t_tau WHEN error=$&e_level FALL=LAST FROM=$&t_edge TO=$&t_end
    meas tran late MAX error FROM=$&t_tail TO=$&t_end
    meas tran high MAX threshold FROM=$&t_tail TO=$&t_end
    meas tran low MIN threshold FROM=$&t_tail TO=$&t_end
    let this_settle = t_band - t_edge
    let this_tau = t_tau - t_edge
    let this_kick = high - low
    if (abs(before - start) lt $band) & (t_band gt t_edge) & (t_tau gt t_edge) & (late lt $band) & (high gt -1) & (low lt 1) & (abs(target - start) gt 2*$band)
      if this_settle gt $settle
        set settle = "$&this_settle"
        set tau = "$&this_tau"
      end
      let kick = max($kick, this_kick)
      set kick = "$&kick"
      let steps = $steps + 1
      set steps = "$&steps"
    end
    let shown = 1e9*this_settle
    echo "code $firsts[$run] run, step $&window: $&start V to $&target V, settled after $&shown ns"
    let window = window + 1
  end
end

* FIGURES
if $steps eq 4
  let settle_ns = 1e9*$settle
  let tau_ns = 1e9*$tau
  let kickback_mv = 1000*$kick
  echo "settle_ns = $&settle_ns"
  echo "tau_ns = $&tau_ns"
  echo "kickback_mv = $&kickback_mv"
else
  echo "only $steps of 4 steps settled within their windows, so no settling or kickback figure is given"
end
let step_mv_max = 1000*$step_max
let step_mv_min = 1000*$step_min
let range_mv_low = 1000*$lowest
let range_mv_high = 1000*$previous
let supply_ua = 1e6*$supply
echo "step_mv_max = $&step_mv_max"
echo "step_mv_min = $&step_mv_min"
echo "range_mv_low = $&range_mv_low"
echo "range_mv_high = $&range_mv_high"
echo "supply_ua = $&supply_ua"
.endc
.end
