Savrel driver bench: three predriver units, tx_driver and tx_bias on three loads at every slew code

.include $ROOT/analog/tx_output.spice

* SUPPLY AND CODE
vsup vdd 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0

* DATA
* Symbols -3 +3 +1 +3 -1 from 1 ns on, eight ns each. The LSB-only fall at 9 ns and the MSB-only fall at
* 25 ns both start from +3, and their crossings give the skew. The levels are read from operating points at
* the dc values, because the long-channel copy at code 7 has not settled after 8 ns.
vmp msbp 0 dc 0 pwl(0 0 1n 0 1.04n {vdd} 25n {vdd} 25.04n 0)
vmn msbn 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.04n 0 25n 0 25.04n {vdd})
vlp lsbp 0 dc 0 pwl(0 0 1n 0 1.04n {vdd} 9n {vdd} 9.04n 0 17n 0 17.04n {vdd})
vln lsbn 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.04n 0 9n 0 9.04n {vdd} 17n {vdd} 17.04n 0)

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
iadp 0 p1 dc 0 ac 0
iadn n1 0 dc 0 ac 0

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

* CMFB LOOP PROBES
* The CMFB link from cm to cmg is the slice's only res_generic_m1, so one altermod opens it in all three
* copies for the ac runs. Each rbreak is then set to its own copy's link resistance and, in series with a
* Tian probe, takes the link's place, so the operating point stays where it was.
rbreak1 x1.xdriver.cm tian1 1e12
vtian1 tian1 x1.xdriver.cmg dc 0 ac 0
itian1 0 x1.xdriver.cmg dc 0 ac 0
rbreak2 x2.xdriver.cm tian2 1e12
vtian2 tian2 x2.xdriver.cmg dc 0 ac 0
itian2 0 x2.xdriver.cmg dc 0 ac 0
rbreak3 x3.xdriver.cm tian3 1e12
vtian3 tian3 x3.xdriver.cmg dc 0 ac 0
itian3 0 x3.xdriver.cmg dc 0 ac 0

* The Gm2 share is read by benches/gm2_share.py from every device current at the code sweep's operating
* points, because an extracted netlist renames the devices.
.option savecurrents

.control
set num_threads=1
save all

* LINK RESISTANCE
* 1 uA into each cmg returns to cm through the link alone, because the CMFB pair's gate draws no dc current.
foreach load 1 2 3
  alter itian$load dc = 1u
end
op
let vddv = v(vdd)
set vddv = "$&vddv"
set links = ( )
foreach load 1 2 3
  let link = (v(x{$load}.xdriver.cmg) - v(x{$load}.xdriver.cm)) / 1u
  if ( link > 0 ) & ( link < 1meg )
    set links = ( $links "$&link" )
  else
    echo "no CMFB link from cm to cmg in copy $load: $&link ohm"
    quit 1
  end
  alter itian$load dc = 0
end
destroy all

* GM2 SHARE OPERATING POINTS
* Symbol -3 at each slew code, one raw file a code with every device current in it. remzerovec drops the
* terminal currents that BSIM4 leaves empty, which write would refuse.
foreach code 0 1 2 3 4 5 6 7
  let sv0 = ($code - 2 * floor($code / 2)) * $vddv
  let sv1 = (floor($code / 2) - 2 * floor($code / 4)) * $vddv
  let sv2 = floor($code / 4) * $vddv
  alter vs0 dc = $&sv0
  alter vs1 dc = $&sv1
  alter vs2 dc = $&sv2
  op
  remzerovec
  write gm2_code{$code}.raw
  destroy all
end

* Only the vectors below are kept from here on, since savecurrents would keep every device current.
delete all
save p1 n1 p2 n2 p3 n3 tian1 tian2 tian3 x1.xdriver.cmg x2.xdriver.cmg x3.xdriver.cmg vtian1#branch vtian2#branch vtian3#branch
let pi = 3.14159265

foreach code 0 1 2 3 4 5 6 7
  let sv0 = ($code - 2 * floor($code / 2)) * $vddv
  let sv1 = (floor($code / 2) - 2 * floor($code / 4)) * $vddv
  let sv2 = floor($code / 4) * $vddv
  alter vs0 dc = $&sv0
  alter vs1 dc = $&sv1
  alter vs2 dc = $&sv2

* SETTLED LEVELS
  set levels = ( )
  set commons = ( )
  foreach symbol 0 1 2 3
    let msb = floor($symbol / 2) * $vddv
    let lsb = ($symbol - 2 * floor($symbol / 2)) * $vddv
    let msbb = $vddv - msb
    let lsbb = $vddv - lsb
    alter vmp dc = $&msb
    alter vmn dc = $&msbb
    alter vlp dc = $&lsb
    alter vln dc = $&lsbb
    op
    foreach load 1 2 3
      let level = v(p$load) - v(n$load)
      let common = (v(p$load) + v(n$load)) / 2
      set levels = ( $levels "$&level" )
      set commons = ( $commons "$&common" )
    end
    destroy all
  end

* OUTPUT ADMITTANCE ON THE FIXTURE
* The port current is 0.5 A into p1 and out of n1, so the differential admittance is 0.5 / v(p1, n1). The
* load's 100 ohm and its two 200 fF pad capacitors in series (100 fF across the pads) are taken off, which
* leaves the driver's own admittance. The worst per code is read over the whole 10 MHz grid.
  alter iadp ac = 0.5
  alter iadn ac = 0.5
  let gworst = 1
  let rworst = 0
  foreach level -3 -1 1 3
    let symbol = ($level + 3) / 2
    let msb = floor(symbol / 2) * $vddv
    let lsb = (symbol - 2 * floor(symbol / 2)) * $vddv
    let msbb = $vddv - msb
    let lsbb = $vddv - lsb
    alter vmp dc = $&msb
    alter vmn dc = $&msbb
    alter vlp dc = $&lsb
    alter vln dc = $&lsbb
    ac lin 300 10meg 3g
    let ydriver = 0.5 / (v(p1) - v(n1)) - 0.01 - j(2 * pi * frequency * 1e-13)
    let gms = real(ydriver) * 1000
    let cff = imag(ydriver) / (2 * pi * frequency) * 1e15
    let gamma = mag((1 - 100 * ydriver) / (1 + 100 * ydriver))
    foreach point 0 49 99 199 299
      let f = real(frequency[$point])
      echo "code $code level $level freq $&f"
      let value = gms[$point]
      echo "out_g_ms = $&value"
      let value = cff[$point]
      echo "out_c_ff = $&value"
      let value = gamma[$point]
      echo "gamma_near = $&value"
    end
    if vecmin(gms) < gworst
      let gworst = vecmin(gms)
    end
    if vecmax(gamma) > rworst
      let rworst = vecmax(gamma)
    end
    destroy all
  end
  echo "code $code"
  echo "out_g_worst_ms = $&gworst"
  echo "gamma_near_worst = $&rworst"
  alter iadp ac = 0
  alter iadn ac = 0
  alter vmp dc = 0
  alter vmn dc = $vddv
  alter vlp dc = 0
  alter vln dc = $vddv

  foreach load 1 2 3
    let l0 = $levels[$load]
    let k = $load + 3
    set k = "$&k"
    let l1 = $levels[$k]
    let k = $load + 6
    set k = "$&k"
    let l2 = $levels[$k]
    let k = $load + 9
    set k = "$&k"
    let l3 = $levels[$k]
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
      echo "rlm = $&rlm"
    else
      echo "levels out of order: $&l0 $&l1 $&l2 $&l3"
      quit 1
    end
    foreach offset 0 3 6 9
      let k = $load + $offset
      set k = "$&k"
      echo "vcm_v = $commons[$k]"
    end
  end
* EDGE AND SKEW ON THE FIXTURE
  tran 25p 28.5n
  let vd = v(p1) - v(n1)
  let l0 = $levels[1]
  let l1 = $levels[4]
  let l2 = $levels[7]
  let l3 = $levels[10]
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
  else
    echo "outer edge not found at code $code"
    quit 1
  end

* SETTLING ON THE FIXTURE
* Time from the outer rising edge's 50% crossing to the last sample outside 5% of the step about the
* settled +3 level, before the next symbol at 9 ns, interpolated to the band's edge.
  let band = 0.05 * (l3 - l0)
  let half = (l0 + l3) / 2
  let t50 = 0
  meas tran t50 when vd = $&half rise=1 from=1n to=3n
  let excess = abs(vd - l3) - band
  let outside = (excess gt 0) * (time lt 8.9n)
  let point = vecmax(outside * vector(length(time)))
  set point = "$&point"
  let tout = time[$point]
  let tin = time[$point + 1]
  let eout = excess[$point]
  let ein = excess[$point + 1]
  if ( t50 > 1n ) & ( tin < 8.9n ) & ( ein <= 0 )
    let settle = (tout + (tin - tout) * eout / (eout - ein) - t50) * 1e12
    echo "code $code load 1"
    echo "settle_ps = $&settle"
  else
    echo "outer step on the fixture does not settle to 5% at code $code"
    quit 1
  end
  if ( tmsb > 25n ) & ( tlsb > 9n )
    let skew = ((tmsb - 25n) - (tlsb - 9n)) * 1e12
    echo "skew_ps = $&skew"
  else
    echo "skew crossings not found at code $code"
    quit 1
  end
  destroy all
end

* SLEW CODE EFFECT
let ratio = $edge_last / $edge_first
echo "edge_ratio = $&ratio"

* CMFB LOOP GAIN
* Tian's two ac runs at each copy's probe give the loop gain t = (tv ti - 1) / (tv + ti + 2), with tv the
* voltage return ratio of the first run and ti the current return ratio of the second.
let rsheet = @sky130_fd_pr__res_generic_m1[rsh]
set rsheet = "$&rsheet"
altermod sky130_fd_pr__res_generic_m1 rsh = 1e12
foreach load 1 2 3
  alter rbreak$load resistance = $links[$load]
end
foreach code 0 7
  let sv0 = ($code - 2 * floor($code / 2)) * $vddv
  let sv1 = (floor($code / 2) - 2 * floor($code / 4)) * $vddv
  let sv2 = floor($code / 4) * $vddv
  alter vs0 dc = $&sv0
  alter vs1 dc = $&sv1
  alter vs2 dc = $&sv2
  foreach load 1 2 3
    alter vtian$load ac = 1
    alter itian$load ac = 0
  end
  ac dec 40 10k 10g
  foreach load 1 2 3
    let tv$load = -v(tian$load) / v(x{$load}.xdriver.cmg)
  end
  set voltage_run = $curplot
  foreach load 1 2 3
    alter vtian$load ac = 0
    alter itian$load ac = 1
  end
  ac dec 40 10k 10g
  foreach load 1 2 3
    let ti = -i(vtian$load) / (i(vtian$load) + 1)
    let tv = {$voltage_run}.tv$load
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tdeg = cph(t) * 180 / pi
    let fc = 0
    meas ac fc when tdb = 0 fall = 1
    echo "code $code load $load"
    if ( tdb[0] > 0 ) & ( real(t[0]) > 0 ) & ( fc > 10k )
      meas ac phase find tdeg at = $&fc
      let pm = 180 + phase
      let fc_mhz = fc / 1e6
      let gain_db = tdb[0]
      echo "cmfb_pm_deg = $&pm"
      echo "cmfb_crossover_mhz = $&fc_mhz"
      echo "cmfb_gain_10khz_db = $&gain_db"
    else
      echo "cmfb loop gain has no unity crossing or starts with the wrong sign"
      quit 1
    end
  end
  destroy all
end
* altermod puts rsh back to six digits, which moves the link by well under a micro-ohm.
altermod sky130_fd_pr__res_generic_m1 rsh = $rsheet
foreach load 1 2 3
  alter rbreak$load resistance = 1e12
  alter vtian$load ac = 0
  alter itian$load ac = 0
end

* CMFB STEP
* A 40 uA common-mode step enters each pad at 34 ns with the slew code at 7. The damping of the first peak and
* undershoot about the final level is printed as the phase margin of a second-order loop, as a check on the
* ac figure.
tran 200p 250n
foreach load 1 2 3
  let vc = (v(p$load) + v(n$load)) / 2
  let tpeak = 0
  let cmlow = 0
  meas tran cmpre avg vc from=32n to=33.9n
  meas tran cmend avg vc from=230n to=250n
  meas tran cmpeak max vc from=34n to=230n
  meas tran tpeak max_at vc from=34n to=230n
  if tpeak > 34n
    meas tran cmlow min vc from=$&tpeak to=240n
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
      echo "cmfb_step_pm_deg = $&pm"
    end
  end
end
.endc

.end
