zq_cal: termination calibration decision and rx_term resistance at every trim code

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref vdd iref dc 100u
xrref iref 0 0 sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
cref iref 0 50f

* PRECISION RESISTOR
* A fixture resistor of 2.87 kohm on the zq pad. zq_cal balances its replica at a seventh of it,
* 410 ohm, which is the replica of a 102.5 ohm termination: half a trim step above 100 ohm, so the
* first code below the balance is the code nearest 100 ohm.
rzq zq 0 2870
czq zq 0 200f

* CLOCK
* The 125 MHz core clock with the logic's edges.
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
xrclk clk_src clk sky130_fd_pr__res_generic_po w=1 l=2 $ 100 ohm
cwck clk 0 16f

* TRIM CODE
vcode0 t0_src 0 dc 0
vcode1 t1_src 0 dc 0
vcode2 t2_src 0 dc 0
xrcode0 t0_src t0 sky130_fd_pr__res_generic_po w=1 l=4 $ 200 ohm
xrcode1 t1_src t1 sky130_fd_pr__res_generic_po w=1 l=4
xrcode2 t2_src t2 sky130_fd_pr__res_generic_po w=1 l=4
cwt0 t0 0 20f
cwt1 t1 0 20f
cwt2 t2 0 20f

* CALIBRATION
xzq zq t0 t1 t2 iref clk hi vdd 0 zq_cal
cwhi hi 0 10f

* TERMINATION
* rx_term as the characterisation measures it: 10 mV across the pads at the driver's common mode.
vcm cm 0 {vdd/2}
vdp padp cm dc 5m
vdn cm padn dc 5m
xterm padp padn t0 t1 t2 0 rx_term

.csparam rail = {vdd}

.control
set num_threads=1
option noinit
save v(hi) v(zq) v(xzq.top) v(padp) v(padn) i(vdp)

setplot const
let fixture = 2870
let ratio = 7
let ohm = vector(8)
let replica = vector(8)
let decided = vector(8)
let flip = vector(2)
let found = vector(2)
let unsettled = 0
let flip_unsettled = 0
let code = 0
let level = 0
let votes = 0
let trial = 0
let side = 0
let low = 0
let high = 0
let low_seen = 0
let high_seen = 0
let balance = 0
let settled = -1
let change = 0

* DECISION AT EVERY CODE
* Each run starts from the operating point at its code and lasts 25 clock periods, about the
* logic's settle wait of 26 word clocks.
while code lt 8
  foreach bit 0 1 2
    let const.level = rail*(floor(code/2^$bit) % 2)
    alter vcode$bit dc = $&level
  end
  op
  let const.ohm[$&code] = (v(padp) - v(padn))/(-i(vdp))
  let const.replica[$&code] = (v(xzq.top) - v(zq))*fixture/v(zq)/4
  destroy all
  tran 20p 201n 0 100p
  let const.votes = 0
  foreach start 182n 190n 198n
    let window = (time ge $start) & (time le $start + 2.9n)
    let highest = vecmax(v(hi)*window)
    let lowest = vecmin(v(hi)*window + 2*rail*(1 - window))
    let const.votes = votes + (lowest gt rail/2)
    let const.unsettled = unsettled + ((lowest lt rail/2) & (highest gt rail/2))
  end
  destroy all
  let const.decided[$&code] = votes ge 2
  let const.code = code + 1
end

* SETTLED CODE
* Training steps the code up from 0 and takes the first change of hi: the code where hi falls, or the
* last code below where it rises.
let code = 1
while code lt 8
  if (settled lt 0) & (decided[$&code] ne decided[$&code - 1])
    let const.settled = code - decided[$&code]
    let const.change = code
  end
  let const.code = code + 1
end

* FLIP POINTS BESIDE THE SETTLED CODE
* The fixture is halved eight times over 3% either side of the replica's balance at the two codes
* on either side of the change of hi. The replica is measured again at the flip point, because its
* bias moves with the fixture. A span end that was never tried keeps its mark of 0.
* Every trial checks again that hi holds while the clock is low, because a latch resolves most
* slowly near its balance, where the last trials sit.
if settled ge 0
  let const.side = 0
  while side lt 2
    let const.code = change - 1 + side
    foreach bit 0 1 2
      let const.level = rail*(floor(code/2^$bit) % 2)
      alter vcode$bit dc = $&level
    end
    let const.balance = ratio*4*replica[$&code]
    let const.low = 0.97*balance
    let const.high = 1.03*balance
    let const.low_seen = 0
    let const.high_seen = 0
    let const.trial = 0
    while trial lt 8
      let const.level = (low + high)/2
      alter rzq = $&level
      tran 20p 201n 0 100p
      let const.votes = 0
      foreach start 182n 190n 198n
        let window = (time ge $start) & (time le $start + 2.9n)
        let highest = vecmax(v(hi)*window)
        let lowest = vecmin(v(hi)*window + 2*rail*(1 - window))
        let const.votes = votes + (lowest gt rail/2)
        let const.flip_unsettled = flip_unsettled + ((lowest lt rail/2) & (highest gt rail/2))
      end
      destroy all
      if votes ge 2
        let const.low = level
        let const.low_seen = 1
      else
        let const.high = level
        let const.high_seen = 1
      end
      let const.trial = trial + 1
    end
    let const.found[$&side] = low_seen & high_seen
    let const.level = (low + high)/2
    alter rzq = $&level
    op
    let const.flip[$&side] = 100*(v(zq)/(v(xzq.top) - v(zq))/ratio - 1)
    destroy all
    let const.side = side + 1
  end
  alter rzq = $&fixture
end

* TABLE
let code = 0
while code lt 8
  let termination = ohm[$&code]
  let copy = replica[$&code]
  let bit = decided[$&code]
  echo "code $&code rx_term $&termination ohm, replica $&copy ohm, hi $&bit"
  let code = code + 1
end
if unsettled gt 0
  echo "hi moved after the clock fell in $&unsettled decisions over the codes"
end
if flip_unsettled gt 0
  echo "hi moved after the clock fell in $&flip_unsettled decisions of the flip search"
end

* FIGURES
let moved = unsettled + flip_unsettled
if (settled ge 0) & (moved eq 0)
  let termination = ohm[$&settled]
  echo "cal_code = $&settled"
  echo "term_ohm_cal = $&termination"
  if (found[0] gt 0) & (found[1] gt 0)
    let below = flip[0]
    let above = flip[1]
    echo "flip error at codes either side of the change $&below % and $&above %"
    let worst = max(abs(below), abs(above))
    echo "decide_error_pct = $&worst"
  else
    echo "a flip point lies beyond 3% of the balance, so decide_error_pct is not given"
  end
else
  if moved eq 0
    echo "hi never changes over the codes, so training times out and cal_code is not given"
  else
    echo "hi is not held by the latch, so no figure is given"
  end
end
.endc

.end
