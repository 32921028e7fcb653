Savrel strobe bench: long strobe line from the TX strobe driver to the slicer clock, with mismatch

.include $ROOT/analog/tx_output.spice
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
vdc0 dc0 0 0
vdc1 dc1 0 0
vdc2 dc2 0 0
vdc3 dc3 0 {vdd}

* BENCH CLOCK
vckp ckp_src 0 pulse(0.75 1.05 0 40p 40p 460p 1n)
vckn ckn_src 0 pulse(1.05 0.75 0 40p 40p 460p 1n)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* TX CLOCK SPINE
* The data planes' two final stages and the first divider are replaced by their clock-pin loads
* (about 12 fF a side together), because only the strobe's own final stage is in this path.
xclkbuf ckp ckn ck1g ck1gb vdd 0 tx_clkbuf
cpins ck1g 0 12f
cpinsb ck1gb 0 12f
cw1g ck1g 0 15f
cw1gb ck1gb 0 15f

* TX STROBE
xsfinal vdd 0 ck1g ck1gb sp sn vdd 0 ser_final
cwsp sp 0 12f
cwsn sn 0 12f
xstrobe sp sn sp sn sp sn s0 s1 s2 iref_txs strobep_tx stroben_tx vdd 0 tx_output

* IDLE PAIRS
* The data pair's TX end is held at mid-supply through 20 kohm a side, as its driver's common-mode
* loop would hold it, and its RX end has its own termination. The neighbouring lane is terminated in
* 50 ohm a side at both ends.
vmid mid 0 {0.5*vdd}
xholdp padp_tx mid 0 sky130_fd_pr__res_high_po w=0.35 l=21.5
xholdn padn_tx mid 0 sky130_fd_pr__res_high_po w=0.35 l=21.5
xtermd padp_rx padn_rx t0 t1 t2 0 rx_term
vagcm agcm 0 0.9
ragpn ap_tx agcm 50
ragnn an_tx agcm 50
ragpf ap_rx agcm 50
ragnf an_rx agcm 50

* CHANNEL
xchannel ap_tx an_tx padp_tx padn_tx strobep_tx stroben_tx ap_rx an_rx padp_rx padn_rx
+ strobep_rx stroben_rx 0 channel_long

* STROBE RECEIVER
xrxs strobep_rx stroben_rx t0 t1 t2 iref_rxs d0 d1 d2 d3 d4 d5 d6 clk clkb ck2 ck4 dc0 dc1 dc2 dc3 dhi
+ vdd 0 rx_strobe
cwck clk 0 16f
cwckb clkb 0 16f
cwck2 ck2 0 8f
cwck4 ck4 0 8f
cwdhi dhi 0 5f

* CLOCK LOADS
* The six slicers are replaced by their clock pins (three of about 16 fF on each clock), and the
* four demultiplexers by theirs (about 4 fF each on ck2 and ck4, two more on clk).
cslk clk 0 56f
cslkb clkb 0 48f
cdck2 ck2 0 16f
cdck4 ck4 0 16f
cdhi dhi 0 2f $ input of the logic's synchroniser

.nodeset v(strobep_tx)={0.5*vdd} v(stroben_tx)={0.5*vdd} v(strobep_rx)={0.5*vdd}
+ v(stroben_rx)={0.5*vdd} v(padp_tx)={0.5*vdd} v(padn_tx)={0.5*vdd} v(padp_rx)={0.5*vdd}
+ v(padn_rx)={0.5*vdd}

.control
set num_threads=1
set filetype=binary
option klu

* OPERATING POINT
* With mismatch, gmin and source stepping fail at some corners after minutes of trying, so the
* operating point comes from ngspice's transient ramp alone. Its 100 ns step failed in 6 of 10
* samples at slow_cold and 7 of 10 at fast with the duty blocks in place, and 50 ns failed in 2 and 0.
optran 0 0 0 50n 10u 0

* CORNER CODES
* The slew, trim and delay codes that training picked at each corner in the clean-clone CI run at
* b2b4350 (Savrel, Results, Training and the lane on trained codes). The corner is told apart by its
* supply and temperature. The slow corners get 2 ns more before the first decision, because their
* clk settles later.
let slew = 0
let trim = 4
let delay = 92
let first = 10n
if supply < 1.75
  let first = 12n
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

* FIRST DECISION
* The duty code starts at 8. The run stops once, finds the last ck4 fall, and the first decision is
* read 0.9 ns after the second one after it, when the holding latch has it.
save v(vdd) v(clk) v(clkb) v(ck4) v(dhi) v(dc0) v(dc1) v(dc2) v(dc3) v(xrxs.sclk)
let vmid = supply/2
stop when time > $&first
tran 2p 80n 0 10p
meas tran lastfall when v(ck4)=$&vmid fall=LAST
let stopat = lastfall + 8.9n
delete all
stop when time > $&stopat
resume

* SEARCH
* Four trial codes MSB first, as training runs it. A trial is kept while dhi is low, that is while
* clk's high time is still short. Each trial holds for three ck4 periods, so the window that decides
* starts 9.1 ns after the code change. A code change reaches the slicers 2 to 3.5 ns later, through
* the delay line, and strobe_rx's AC coupling takes about 4 ns more to settle the duty to 1 ps.
let code = 0
let trial = 8
let step = 0
while step < 4
  if step > 0
    let trial = code + 2^(3 - step)
    let bit = 0
    while bit < 4
      let level = (floor(trial / 2^bit) - 2*floor(trial / 2^(bit + 1))) * supply
      alter vdc$&bit dc = $&level
      let bit = bit + 1
    end
    let stopat = stopat + 12n
    delete all
    stop when time > $&stopat
    resume
  end
  let last = length(time) - 1
  if v(dhi)[$&last] < vmid
    let code = trial
  end
  let step = step + 1
end

* CODE 0
* Code 0 is no trial, so it gets a period of its own where the search ends there.
if code = 0
  let bit = 0
  while bit < 4
    alter vdc$&bit dc = 0
    let bit = bit + 1
  end
  let stopat = stopat + 12n
  delete all
  stop when time > $&stopat
  resume
end
echo "search_code = $&code"
write strobe.raw
shell python3 $ROOT/benches/strobe.py --cpu
.endc
.end
