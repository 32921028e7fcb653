Savrel strobe bench: long strobe line from the TX strobe driver to the slicer clock, with mismatch

.include $ROOT/analog/tx_output.spice
.include $ROOT/analog/rx_front.spice
.include $ROOT/analog/rx_strobe.spice
.include $ROOT/channel/long.spice

* SUPPLIES
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
.csparam supply = {vdd}

* REFERENCE CURRENTS
iiref_txs vdd iref_txs 100u
riref_txs iref_txs 0 200k
ciref_txs iref_txs 0 50f
iiref_rxs vdd iref_rxs 100u
riref_rxs iref_rxs 0 200k
ciref_rxs iref_rxs 0 50f
iiref_rx vdd iref_rx 100u
riref_rx iref_rx 0 200k
ciref_rx iref_rx 0 50f

* CODES
* Set for the corner in the control section.
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0

* BENCH CLOCK
vckp ckp_src 0 pulse(0.75 1.05 0 40p 40p 460p 1n)
vckn ckn_src 0 pulse(1.05 0.75 0 40p 40p 460p 1n)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* TX CLOCK SPINE
* The data planes' final stages and the first divider load the spine as in the lane. Their data
* inputs are held, because only their clock pins matter here.
xclkbuf ckp ckn ck1g ck1gb vdd 0 tx_clkbuf
xdiv500 ck1g ck1gb lo ck500 ck500b vdd 0 div2
xmfinal lo lo ck1g ck1gb mp mn vdd 0 ser_final
xlfinal lo lo ck1g ck1gb lp ln vdd 0 ser_final
cw1g ck1g 0 15f
cw1gb ck1gb 0 15f
cw500 ck500 0 10f
cw500b ck500b 0 10f
cwmp mp 0 8f
cwmn mn 0 8f
cwlp lp 0 8f
cwln ln 0 8f

* TX STROBE
xsfinal vdd 0 ck1g ck1gb sp sn vdd 0 ser_final
cwsp sp 0 12f
cwsn sn 0 12f
xstrobe sp sn sp sn sp sn s0 s1 s2 iref_txs strobep_tx stroben_tx vdd 0 tx_output

* IDLE PAIRS
* The data pair's TX end is held at mid-supply through 20 kohm a side, as its driver's common-mode
* loop would hold it. The neighbouring lane is terminated in 50 ohm a side at both ends.
vmid mid 0 {0.5*vdd}
xholdp padp_tx mid 0 sky130_fd_pr__res_high_po w=0.35 l=21.5
xholdn padn_tx mid 0 sky130_fd_pr__res_high_po w=0.35 l=21.5
vagcm agcm 0 0.9
ragpn ap_tx agcm 50
ragnn an_tx agcm 50
ragpf ap_rx agcm 50
ragnf an_rx agcm 50

* CHANNEL
xchannel ap_tx an_tx padp_tx padn_tx strobep_tx stroben_tx ap_rx an_rx padp_rx padn_rx
+ strobep_rx stroben_rx 0 channel_long

* STROBE RECEIVER
xrxs strobep_rx stroben_rx t0 t1 t2 iref_rxs d0 d1 d2 d3 d4 d5 d6 clk clkb ck2 ck4 lo lo lo hi dhi vdd 0 rx_strobe
cwdhi dhi 0 5f
cwck clk 0 16f
cwckb clkb 0 16f
cwck2 ck2 0 8f
cwck4 ck4 0 8f

* SLICER CLOCK LOAD
* The six slicers sit on the data receiver as in the lane. Their references are tied to the data
* inputs in place of the threshold DACs, because only the slicers' clock pins matter here.
xfront padp_rx padn_rx t0 t1 t2 lo lo hi iref_rx slicep slicen vdd 0 rx_front
cwslp slicep 0 20f
cwsln slicen 0 20f
xslice0 slicep slicen slicep slicen clk q0 qb0 vdd 0 slicer
xslice1 slicep slicen slicep slicen clk q1 qb1 vdd 0 slicer
xslice2 slicep slicen slicep slicen clk q2 qb2 vdd 0 slicer
xslice3 slicep slicen slicep slicen clkb q3 qb3 vdd 0 slicer
xslice4 slicep slicen slicep slicen clkb q4 qb4 vdd 0 slicer
xslice5 slicep slicen slicep slicen clkb q5 qb5 vdd 0 slicer
cwq0 q0 0 5f
cwq1 q1 0 5f
cwq2 q2 0 5f
cwq3 q3 0 5f
cwq4 q4 0 5f
cwq5 q5 0 5f

.nodeset v(strobep_tx)={0.5*vdd} v(stroben_tx)={0.5*vdd} v(strobep_rx)={0.5*vdd}
+ v(stroben_rx)={0.5*vdd} v(padp_tx)={0.5*vdd} v(padn_tx)={0.5*vdd} v(padp_rx)={0.5*vdd}
+ v(padn_rx)={0.5*vdd}

.control
set num_threads=1
set filetype=binary
option klu

* OPERATING POINT
* With mismatch, gmin and source stepping fail at some corners after minutes of trying, so the
* operating point comes from ngspice's transient ramp alone.
optran 0 0 0 100n 10u 0

* CORNER CODES
* The slew, trim and delay codes that training picked at each corner in the clean-clone CI run at
* b2b4350 (Savrel, Results, Training and the lane on trained codes). The corner is told apart by its
* supply and temperature. The slow corners run longer, because their clk settles about 3 ns later.
let slew = 0
let trim = 4
let delay = 92
let stop = 14n
if supply < 1.75
  let stop = 18n
  if $temp > 0
    let trim = 7
    let delay = 22
  else
    let trim = 6
    let delay = 26
  end
end
if supply > 1.85
  if $temp > 0
    let trim = 2
    let delay = 39
  else
    let trim = 1
    let delay = 67
  end
end
let bit = 0
while bit < 7
  let level = (floor(delay / 2^bit) - 2*floor(delay / 2^(bit + 1))) * supply
  alter vd$&bit dc = $&level
  if bit < 3
    let level = (floor(trim / 2^bit) - 2*floor(trim / 2^(bit + 1))) * supply
    alter vt$&bit dc = $&level
    let level = (floor(slew / 2^bit) - 2*floor(slew / 2^(bit + 1))) * supply
    alter vs$&bit dc = $&level
  end
  let bit = bit + 1
end
echo "delay_code = $&delay"
echo "trim_code = $&trim"
echo "slew_code = $&slew"

save v(vdd) v(strobep_tx) v(stroben_tx) v(strobep_rx) v(stroben_rx) v(xrxs.sp) v(xrxs.sn) v(xrxs.sclk) v(clk) v(clkb)
tran 2p $&stop 0 10p
write strobe.raw
rusage all
.endc
.end
