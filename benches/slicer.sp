slicer: StrongARM slicer with its threshold DAC, offset, resolution, kickback and DAC transfer

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclk clk_src 0 PULSE(0 {vdd} 0.5n 30p 30p 470p 1n)
rclk clk_src clk 100

* INPUT
* A 32-cycle ramp from -4 to +4 mV finds the offset, four cycles at +-2 mV give the
* resolution, and three cycles at +66.7 mV split the three decisions for the kickback.
vin_p inp_src 0 PWL(0.00n 1.248000 2.00n 1.248000 34.00n 1.252000 35.00n 1.252000 35.03n 1.249000 36.00n 1.249000 36.03n 1.251000 37.00n 1.251000 37.03n 1.249000 38.00n 1.249000 38.03n 1.251000 39.00n 1.251000 39.05n 1.283350)
vin_n inn_src 0 PWL(0.00n 1.252000 2.00n 1.252000 34.00n 1.248000 35.00n 1.248000 35.03n 1.251000 36.00n 1.251000 36.03n 1.249000 37.00n 1.249000 37.03n 1.251000 38.00n 1.251000 38.03n 1.249000 39.00n 1.249000 39.05n 1.216650)
rin_p inp_src inp 1.5k
rin_n inn_src inn 1.5k
cwire_p inp 0 20f
cwire_n inn 0 20f

* SLICERS
* The middle slicer is measured. Bottom and top sit at codes 5 and 59 as in the lane.
xdac_bottom bottom_c0 bottom_c1 bottom_c2 bottom_c3 bottom_c4 bottom_c5 refp_bottom refn_bottom vdd 0 thr_dac
xslice_bottom inp inn refp_bottom refn_bottom clk q_bottom qb_bottom vdd 0 slicer
cq_bottom q_bottom 0 10f
cqb_bottom qb_bottom 0 2f
vcode_bottom0 bottom_c0 0 {vdd}
vcode_bottom1 bottom_c1 0 0
vcode_bottom2 bottom_c2 0 {vdd}
vcode_bottom3 bottom_c3 0 0
vcode_bottom4 bottom_c4 0 0
vcode_bottom5 bottom_c5 0 0
xdac_middle middle_c0 middle_c1 middle_c2 middle_c3 middle_c4 middle_c5 refp_middle refn_middle vdd 0 thr_dac
xslice_middle inp inn refp_middle refn_middle clk q_middle qb_middle vdd 0 slicer
cq_middle q_middle 0 10f
cqb_middle qb_middle 0 2f
vcode_middle0 middle_c0 0 0
vcode_middle1 middle_c1 0 0
vcode_middle2 middle_c2 0 0
vcode_middle3 middle_c3 0 0
vcode_middle4 middle_c4 0 0
vcode_middle5 middle_c5 0 0
xdac_top top_c0 top_c1 top_c2 top_c3 top_c4 top_c5 refp_top refn_top vdd 0 thr_dac
xslice_top inp inn refp_top refn_top clk q_top qb_top vdd 0 slicer
cq_top q_top 0 10f
cqb_top qb_top 0 2f
vcode_top0 top_c0 0 {vdd}
vcode_top1 top_c1 0 {vdd}
vcode_top2 top_c2 0 0
vcode_top3 top_c3 0 {vdd}
vcode_top4 top_c4 0 {vdd}
vcode_top5 top_c5 0 {vdd}

.control
set num_threads=1

* DAC TRANSFER
op
let rail = v(vdd)
set step_min = 1
set step_max = -1
set previous = none
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let level = rail*(floor($code/1) % 2)
  alter vcode_middle0 dc = $&level
  let level = rail*(floor($code/2) % 2)
  alter vcode_middle1 dc = $&level
  let level = rail*(floor($code/4) % 2)
  alter vcode_middle2 dc = $&level
  let level = rail*(floor($code/8) % 2)
  alter vcode_middle3 dc = $&level
  let level = rail*(floor($code/16) % 2)
  alter vcode_middle4 dc = $&level
  let level = rail*(floor($code/32) % 2)
  alter vcode_middle5 dc = $&level
  op
  let threshold = v(refp_middle) - v(refn_middle)
  if $code gt 0
    let step = threshold - $previous
    if step lt $step_min
      set step_min = $&step
    end
    if step gt $step_max
      set step_max = $&step
    end
  end
  if $code eq 0
    set lowest = $&threshold
  end
  set previous = $&threshold
  let rail = v(vdd)
end
let step_min = 1000*$step_min
let step_max = 1000*$step_max
let range_low = 1000*$lowest
let range_high = 1000*$previous
let range_span = range_high - range_low
let step_mean = range_span/63
echo "dac_step_mv = $&step_mean"
echo "dac_step_min_mv = $&step_min"
echo "dac_step_max_mv = $&step_max"
echo "dac_range_mv = $&range_span"
echo "dac_low_mv = $&range_low"
echo "dac_high_mv = $&range_high"

* Back to code 32 for the transient.
let rail = v(vdd)
alter vcode_middle0 dc = 0
alter vcode_middle1 dc = 0
alter vcode_middle2 dc = 0
alter vcode_middle3 dc = 0
alter vcode_middle4 dc = 0
alter vcode_middle5 dc = $&rail
tran 2p 42n
let half = 0.5*v(vdd)[0]
let vd_node = v(inp) - v(inn)
let vd_source = v(inp_src) - v(inn_src)
let vc_node = 0.5*(v(inp) + v(inn))
let vc_source = 0.5*(v(inp_src) + v(inn_src))

* OFFSET
* The source value at the first edge that decides 1, less half a ramp step.
let offset = 1000
let cycle = 2
while cycle lt 34
  let t_edge = 0.5n + cycle*1n
  let t_read = t_edge + 0.45n
  meas tran q_read FIND v(q_middle) AT=$&t_read
  meas tran vd_read FIND vd_source AT=$&t_edge
  if (q_read gt half) & (offset gt 999)
    let offset = 1000*vd_read - 0.125
  end
  let cycle = cycle + 1
end
if offset lt 999
  echo "offset_mv = $&offset"
else
  echo "offset_mv = failed, no decision of 1 in the ramp"
end

* RESOLUTION AT 2 MV
let resolve = 0
let good = 1
let cycle = 35
while cycle lt 39
  let t_edge = 0.5n + cycle*1n - 0.1n
  let t_cross = 0
  meas tran t_clk WHEN v(clk)=$&half RISE=1 TD=$&t_edge
  meas tran t_cross WHEN v(q_middle)=$&half CROSS=1 TD=$&t_edge
  let delay = t_cross - t_clk
  if (t_cross gt t_clk) & (delay lt 0.9n)
    let resolve = max(resolve, delay)
  else
    let good = 0
  end
  let cycle = cycle + 1
end
let resolve_ps = 1e12*resolve
if good
  echo "resolve_ps = $&resolve_ps"
else
  echo "resolve_ps = failed, q missed a +-2 mV decision"
end

* KICKBACK
* Disturbance of the node from its source over the ramp and the split cycles, three slicers on it.
let kick_ramp = vd_node - vd_source
meas tran kick_ramp_max MAX kick_ramp FROM=2.5n TO=34n
meas tran kick_ramp_min MIN kick_ramp FROM=2.5n TO=34n
meas tran kick_split_max MAX kick_ramp FROM=39.5n TO=42n
meas tran kick_split_min MIN kick_ramp FROM=39.5n TO=42n
let kickback_ramp = 1000*max(kick_ramp_max, -kick_ramp_min)
let kickback_split = 1000*max(kick_split_max, -kick_split_min)
let kickback = max(kickback_ramp, kickback_split)
echo "kickback_mv = $&kickback"
echo "kickback_near_mv = $&kickback_ramp"
echo "kickback_split_mv = $&kickback_split"
let common = vc_node - vc_source
meas tran cm_max MAX common FROM=2.5n TO=42n
meas tran cm_min MIN common FROM=2.5n TO=42n
let kickback_cm = 1000*max(cm_max, -cm_min)
echo "kickback_cm_mv = $&kickback_cm"
.endc
.end
