Savrel driver bench: three predriver units, tx_driver and tx_bias on three loads at every slew code

.include $ROOT/analog/tx_output.spice

* SUPPLY AND CODE
vsup vdd 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0

* DATA, EIGHT NANOSECOND SYMBOLS
* Symbols -3 +3 +1 +3 -1 from 1 ns on, eight ns each, so the long-channel copy settles to 0.1%. The LSB-only
* fall at 9 ns and the MSB-only fall at 25 ns both start from +3, and their crossings give the skew.
vmp msbp 0 pwl(0 0 1n 0 1.04n {vdd} 25n {vdd} 25.04n 0)
vmn msbn 0 pwl(0 {vdd} 1n {vdd} 1.04n 0 25n 0 25.04n {vdd})
vlp lsbp 0 pwl(0 0 1n 0 1.04n {vdd} 9n {vdd} 9.04n 0 17n 0 17.04n {vdd})
vln lsbn 0 pwl(0 {vdd} 1n {vdd} 1.04n 0 9n 0 9.04n {vdd} 17n {vdd} 17.04n 0)

* FIXTURE COPY
rmp1 msbp mp1 300
rmn1 msbn mn1 300
rlp1 lsbp lp1 300
rln1 lsbn ln1 300
iref1 vdd iref1 100u
riref1 iref1 0 200k
ciref1 iref1 0 50f
x1 mp1 mn1 mp1 mn1 lp1 ln1 s0 s1 s2 iref1 p1 n1 vdd 0 tx_output
rload1 p1 n1 100
cp1 p1 0 200f
cn1 n1 0 200f
icmp1 0 p1 pwl(0 0 34n 0 34.1n 20u)
icmn1 0 n1 pwl(0 0 34n 0 34.1n 20u)

* SHORT CHANNEL COPY
rmp2 msbp mp2 300
rmn2 msbn mn2 300
rlp2 lsbp lp2 300
rln2 lsbn ln2 300
iref2 vdd iref2 100u
riref2 iref2 0 200k
ciref2 iref2 0 50f
x2 mp2 mn2 mp2 mn2 lp2 ln2 s0 s1 s2 iref2 p2 n2 vdd 0 tx_output
rload2 p2 n2 100
cp2 p2 0 7.7p
cn2 n2 0 7.7p
icmp2 0 p2 pwl(0 0 34n 0 34.1n 20u)
icmn2 0 n2 pwl(0 0 34n 0 34.1n 20u)

* LONG CHANNEL COPY
rmp3 msbp mp3 300
rmn3 msbn mn3 300
rlp3 lsbp lp3 300
rln3 lsbn ln3 300
iref3 vdd iref3 100u
riref3 iref3 0 200k
ciref3 iref3 0 50f
x3 mp3 mn3 mp3 mn3 lp3 ln3 s0 s1 s2 iref3 p3 n3 vdd 0 tx_output
rload3 p3 n3 100
cp3 p3 0 18.2p
cn3 n3 0 18.2p
icmp3 0 p3 pwl(0 0 34n 0 34.1n 20u)
icmn3 0 n3 pwl(0 0 34n 0 34.1n 20u)

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = "$&vddv"
destroy all
let pi = 3.14159265
set nfet = ".msky130_fd_pr__nfet_01v8[id]"

foreach code 0 1 2 3 4 5 6 7
  let sv0 = ($code - 2 * floor($code / 2)) * $vddv
  let sv1 = (floor($code / 2) - 2 * floor($code / 4)) * $vddv
  let sv2 = floor($code / 4) * $vddv
  alter vs0 dc = $&sv0
  alter vs1 dc = $&sv1
  alter vs2 dc = $&sv2

* GM2 SHARE OF THE BOTTOM TAILS
  op
  let gm2 = 0
  let tail = 0
  foreach unit m0 m1 l
    foreach bit 0 1 2
      foreach side p n
        let gm2 = gm2 + abs(@m.x1.xdriver.xsw2$side$unit$bit$nfet) + abs(@m.x1.xdriver.xsw3$side$unit$bit$nfet)
        let tail = tail + @m.x1.xdriver.xts$side$unit$bit$nfet + @m.x1.xdriver.xtx$side$unit$bit$nfet
      end
    end
    let tail = tail + @m.x1.xdriver.xtb$unit$nfet
  end
  let share = gm2 / tail
  echo "code $code"
  echo "gm2_share = $&share"
  if $code = 7
    set share_last = "$&share"
  end
  destroy all

* LEVELS, EDGE AND SKEW
  save p1 n1 p2 n2 p3 n3
  tran 25p 33n
  foreach load 1 2 3
    let vd = v(p$load) - v(n$load)
    let vc = (v(p$load) + v(n$load)) / 2
    meas tran l0 avg vd from=0.5n to=0.95n
    meas tran l3 avg vd from=8.5n to=8.95n
    meas tran l2 avg vd from=16.5n to=16.95n
    meas tran l1 avg vd from=32.5n to=32.95n
    meas tran cm avg vc from=32.5n to=32.95n
    echo "code $code load $load"
    if ( l3 > l2 ) & ( l2 > l1 ) & ( l1 > l0 )
      let swing = (l3 - l0) * 1000
      let mid = (l0 + l3) / 2
      let es1 = (l1 - mid) / (l0 - mid)
      let es2 = (l2 - mid) / (l3 - mid)
      let rlm = 3 * es1
      if 3 * es2 < rlm
        let rlm = 3 * es2
      end
      if 2 - 3 * es1 < rlm
        let rlm = 2 - 3 * es1
      end
      if 2 - 3 * es2 < rlm
        let rlm = 2 - 3 * es2
      end
      echo "swing_mvppd = $&swing"
      echo "vcm_v = $&cm"
      echo "rlm = $&rlm"
    else
      echo "levels out of order"
    end

    if $load = 1
      let th20 = l0 + 0.2 * (l3 - l0)
      let th80 = l0 + 0.8 * (l3 - l0)
      let th2 = (l3 + l2) / 2
      let th1 = (l3 + l1) / 2
      let t20 = 0
      let t80 = 0
      let tmsb = 0
      let tlsb = 0
      meas tran t20 when vd = $&th20 rise=1 from=1n to=3n
      meas tran t80 when vd = $&th80 rise=1 from=1n to=3n
      meas tran tlsb when vd = $&th2 fall=1 from=9n to=12n
      meas tran tmsb when vd = $&th1 fall=1 from=25n to=28n
      if ( t80 > t20 ) & ( t20 > 1n )
        let edge = (t80 - t20) * 1e12
        echo "edge_ps = $&edge"
        if $code = 0
          set edge_first = "$&edge"
        end
        if $code = 7
          set edge_last = "$&edge"
        end
      end
      if ( tmsb > 25n ) & ( tlsb > 9n )
        let skew = ((tmsb - 25n) - (tlsb - 9n)) * 1e12
        echo "skew_ps = $&skew"
      end
    end
  end
  destroy all
end

* SLEW CODE EFFECT
let ratio = $edge_last / $edge_first
echo "edge_ratio = $&ratio"
echo "gm2_share_top = $share_last"

* CMFB PHASE MARGIN
* A 40 uA common-mode step enters each pad at 34 ns with the slew code at 7. The damping is read from the
* first peak and the first undershoot about the final level (log decrement of a second-order loop), because
* the light fixture load makes the first excursion larger than a plain overshoot would be.
save p1 n1 p2 n2 p3 n3
tran 200p 400n
let pi = 3.14159265
foreach load 1 2 3
  let vc = (v(p$load) + v(n$load)) / 2
  let tpeak = 0
  let cmlow = 0
  meas tran cmpre avg vc from=32n to=33.9n
  meas tran cmend avg vc from=380n to=400n
  meas tran cmpeak max vc from=34n to=380n
  meas tran tpeak max_at vc from=34n to=380n
  if tpeak > 34n
    meas tran cmlow min vc from=$&tpeak to=390n
    let first = cmpeak - cmend
    let second = cmend - cmlow
    if ( first > 1e-4 ) & ( cmend > cmpre )
      if second < first / 1000
        let second = first / 1000
      end
      let decrement = ln(first / second)
      let zeta = decrement / sqrt(pi * pi + decrement * decrement)
      let pm = atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2)) * 180 / pi
      echo "load $load"
      echo "cmfb_pm_deg = $&pm"
    end
  end
end
.endc

.end
