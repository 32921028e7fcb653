Savrel bridge bench: tx_driver alone, its four settled PAM4 levels at every slew code

.include $ROOT/analog/tx_bias.spice

* SUPPLY AND CODE
vsup vdd 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0

* PREDRIVER OUTPUTS
* At typical the predriver, driving one bridge unit's gates, gives 0.377 and 1.254 V and 756 ohm a side,
* and rises in 145 ps and falls in 69 ps (20 to 80%). These sources ramp in 210 ps up and 40 ps down
* behind 756 ohm, which gives 143 ps up and 112 ps down at the gates.
.param vlo=0.377 vhi=1.254 rpre=756
* Symbols 3 0 1 2 3 1 0 2 1 3, 80 ns each from 0, so each level is reached from two or three others (level 3
* from the operating point too). The symbols list in the control section is the same.
vmp msbp 0 pwl(0 {vhi} 80n {vhi} 80.04n {vlo} 240n {vlo} 240.21n {vhi} 400n {vhi} 400.04n {vlo}
+ 560n {vlo} 560.21n {vhi} 640n {vhi} 640.04n {vlo} 720n {vlo} 720.21n {vhi})
vmn msbn 0 pwl(0 {vlo} 80n {vlo} 80.21n {vhi} 240n {vhi} 240.04n {vlo} 400n {vlo} 400.21n {vhi}
+ 560n {vhi} 560.04n {vlo} 640n {vlo} 640.21n {vhi} 720n {vhi} 720.04n {vlo})
vlp lsbp 0 pwl(0 {vhi} 80n {vhi} 80.04n {vlo} 160n {vlo} 160.21n {vhi} 240n {vhi} 240.04n {vlo}
+ 320n {vlo} 320.21n {vhi} 480n {vhi} 480.04n {vlo} 640n {vlo} 640.21n {vhi})
vln lsbn 0 pwl(0 {vlo} 80n {vlo} 80.21n {vhi} 160n {vhi} 160.04n {vlo} 240n {vlo} 240.21n {vhi}
+ 320n {vhi} 320.04n {vlo} 480n {vlo} 480.21n {vhi} 640n {vhi} 640.04n {vlo})

* Each gate input has its own output resistance, and the wire loads are those of analog/tx_output.spice.
* Both MSB units follow the MSB, as the two MSB predrivers do there.
rm0p msbp m0p {rpre}
rm0n msbn m0n {rpre}
rm1p msbp m1p {rpre}
rm1n msbn m1n {rpre}
rlp lsbp lp {rpre}
rln lsbn ln {rpre}
cm0p m0p 0 8f
cm0n m0n 0 8f
cm1p m1p 0 8f
cm1n m1n 0 8f
clp lp 0 8f
cln ln 0 8f

* BIAS
iref vdd iref 100u
riref iref 0 200k
ciref iref 0 50f
xbias iref vbn vbp vdd 0 tx_bias
cvbn vbn 0 20f
cvbp vbp 0 10f

* DRIVER AND LOAD
xdut m0p m0n m1p m1n lp ln s0 s1 s2 padp padn vbn vbp vdd 0 tx_driver
rload padp padn 100
cpadp padp 0 200f
cpadn padn 0 200f

.control
set num_threads=1
* Values that outlive each code's plot are kept as variables, because destroy all takes the vectors.
let vddv = @vsup[dc]
set vddv = "$&vddv"
set symbols = ( 3 0 1 2 3 1 0 2 1 3 )
set tsym = 80e-9
set tstop = 800e-9
* Each level is read 50 ps before its symbol ends and half a symbol earlier. Its visits may differ by
* no more than tol of the outer swing, and over that half it may move by no more than drift_tol. An error
* of tol in one level moves the ratio by at most 0.006. The extracted driver drifts by up to 1.03e-3 of
* the swing over the last 40 ns at the higher codes while its visits agree within 1.8e-4, a drift that
* every level shares, so the move is held to twice the spread's bound.
set tol = 1e-3
set drift_tol = 2e-3
set worst = none
save padp padn

foreach code 0 1 2 3 4 5 6 7
  let sv0 = ($code - 2 * floor($code / 2)) * $vddv
  let sv1 = (floor($code / 2) - 2 * floor($code / 4)) * $vddv
  let sv2 = floor($code / 4) * $vddv
  alter vs0 dc = $&sv0
  alter vs1 dc = $&sv1
  alter vs2 dc = $&sv2
* A 500 ps largest step reads the levels within 0.01 mV of a 20 ps one (typical, codes 0 and 7).
  tran 20p $tstop 0 500p

* SETTLED LEVELS
* A reading interpolates between the two time points about its instant. One that the run did not reach,
* or that is not a number, stops the deck.
  let vd = v(padp) - v(padn)
  let total = vector(4) * 0
  let visits = vector(4) * 0
  let high = vector(4) * 0 - 1e3
  let low = vector(4) * 0 + 1e3
  let drift = 0
  let k = 0
  foreach symbol $symbols
    let reads = vector(2) * 0 + 1e3
    foreach half 0 1
      let t = (k + 1) * $tsym - 50p - $half * $tsym / 2
      let point = vecmax((time le t) * vector(length(time)))
      set point = "$&point"
      if ( $point + 1 < length(time) ) & ( time[$point] <= t ) & ( time[$point + 1] > t )
        let t0 = time[$point]
        let t1 = time[$point + 1]
        let reads[$half] = vd[$point] + (vd[$point + 1] - vd[$point]) * (t - t0) / (t1 - t0)
      end
    end
    if ( abs(reads[0]) < 10 ) & ( abs(reads[1]) < 10 )
      let total[$symbol] = total[$symbol] + reads[0]
      let visits[$symbol] = visits[$symbol] + 1
      if reads[0] > high[$symbol]
        let high[$symbol] = reads[0]
      end
      if reads[0] < low[$symbol]
        let low[$symbol] = reads[0]
      end
      if abs(reads[0] - reads[1]) > drift
        let drift = abs(reads[0] - reads[1])
      end
    else
      let tend = (k + 1) * $tsym
      echo "level of symbol $symbol ending at $&tend s not read at code $code"
      quit 1
    end
    let k = k + 1
  end
  if vecmin(visits) < 2
    echo "a symbol was visited less than twice at code $code"
    quit 1
  end
  let l0 = total[0] / visits[0]
  let l1 = total[1] / visits[1]
  let l2 = total[2] / visits[2]
  let l3 = total[3] / visits[3]
  echo "code $code"
  if ( l3 > l2 ) & ( l2 > l1 ) & ( l1 > l0 )
    let swing = l3 - l0
    let spread = vecmax(high - low)
    let drift_share = drift / swing
    let spread_share = spread / swing
    echo "levels $&l0 $&l1 $&l2 $&l3 V; largest move over a half symbol $&drift_share and between visits $&spread_share of the swing"
    if ( drift_share < $drift_tol ) & ( spread_share < $tol )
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
      echo "rlm_code = $&rlm"
      if $code = 0
        set worst = "$&rlm"
      else
        if rlm < $worst
          set worst = "$&rlm"
        end
      end
    else
      echo "levels not settled at code $code"
      quit 1
    end
  else
    echo "levels out of order at code $code: $&l0 $&l1 $&l2 $&l3"
    quit 1
  end
  destroy all
end

* WORST CODE
echo "rlm = $worst"
shell python3 $ROOT/benches/cpu_time.py
.endc

.end
