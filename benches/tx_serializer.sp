tx_serializer block bench

.include $ROOT/analog/tx_serializer.spice

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vckp ckp_src 0 pulse(0.75 1.05 0 40p 40p 460p 1n)
vckn ckn_src 0 pulse(1.05 0.75 0 40p 40p 460p 1n)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* RESET
* Released on the bench clock falling crossing at 5.52 ns, so the dividers start on the rising
* crossing at 6.02 ns whatever the buffer delay.
vrst rst_src 0 pwl(0 {vdd} 5.495n {vdd} 5.545n 0)
rrst rst_src rst 200

* DATA
* Word n is launched at 4.52 ns + 4n ns, half a word away from the 8:4 sampling edge.
vdm0 dm0_src 0 pwl(0 {vdd} 16.495n {vdd} 16.545n 0 24.495n 0 24.545n {vdd} 28.495n {vdd} 28.545n 0 40.495n 0 40.545n {vdd} 44.495n {vdd} 44.545n 0 48.495n 0 48.545n {vdd} 56.495n {vdd} 56.545n 0 64.495n 0 64.545n {vdd} 76.495n {vdd} 76.545n 0 80.495n 0 80.545n {vdd} 84.495n {vdd} 84.545n 0 88.495n 0 88.545n {vdd})
rdm0 dm0_src dm0 200
vdm1 dm1_src 0 pwl(0 {vdd} 12.495n {vdd} 12.545n 0 16.495n 0 16.545n {vdd} 20.495n {vdd} 20.545n 0 24.495n 0 24.545n {vdd} 28.495n {vdd} 28.545n 0 36.495n 0 36.545n {vdd} 56.495n {vdd} 56.545n 0 60.495n 0 60.545n {vdd} 64.495n {vdd} 64.545n 0 80.495n 0 80.545n {vdd})
rdm1 dm1_src dm1 200
vdm2 dm2_src 0 pwl(0 0 16.495n 0 16.545n {vdd} 28.495n {vdd} 28.545n 0 40.495n 0 40.545n {vdd} 44.495n {vdd} 44.545n 0 52.495n 0 52.545n {vdd} 56.495n {vdd} 56.545n 0 64.495n 0 64.545n {vdd} 72.495n {vdd} 72.545n 0 76.495n 0 76.545n {vdd} 84.495n {vdd} 84.545n 0 88.495n 0 88.545n {vdd})
rdm2 dm2_src dm2 200
vdm3 dm3_src 0 pwl(0 {vdd} 8.495n {vdd} 8.545n 0 12.495n 0 12.545n {vdd} 20.495n {vdd} 20.545n 0 24.495n 0 24.545n {vdd} 28.495n {vdd} 28.545n 0 32.495n 0 32.545n {vdd} 40.495n {vdd} 40.545n 0 44.495n 0 44.545n {vdd} 60.495n {vdd} 60.545n 0 64.495n 0 64.545n {vdd} 72.495n {vdd} 72.545n 0 84.495n 0 84.545n {vdd})
rdm3 dm3_src dm3 200
vdm4 dm4_src 0 pwl(0 {vdd} 8.495n {vdd} 8.545n 0 20.495n 0 20.545n {vdd} 28.495n {vdd} 28.545n 0 32.495n 0 32.545n {vdd} 36.495n {vdd} 36.545n 0 44.495n 0 44.545n {vdd} 48.495n {vdd} 48.545n 0 52.495n 0 52.545n {vdd} 64.495n {vdd} 64.545n 0 68.495n 0 68.545n {vdd} 80.495n {vdd} 80.545n 0 88.495n 0 88.545n {vdd})
rdm4 dm4_src dm4 200
vdm5 dm5_src 0 pwl(0 {vdd} 16.495n {vdd} 16.545n 0 24.495n 0 24.545n {vdd} 32.495n {vdd} 32.545n 0 40.495n 0 40.545n {vdd} 44.495n {vdd} 44.545n 0 48.495n 0 48.545n {vdd} 52.495n {vdd} 52.545n 0 56.495n 0 56.545n {vdd} 60.495n {vdd} 60.545n 0 64.495n 0 64.545n {vdd})
rdm5 dm5_src dm5 200
vdm6 dm6_src 0 pwl(0 {vdd} 28.495n {vdd} 28.545n 0 52.495n 0 52.545n {vdd} 56.495n {vdd} 56.545n 0 76.495n 0 76.545n {vdd} 84.495n {vdd} 84.545n 0)
rdm6 dm6_src dm6 200
vdm7 dm7_src 0 pwl(0 0 12.495n 0 12.545n {vdd} 20.495n {vdd} 20.545n 0 36.495n 0 36.545n {vdd} 40.495n {vdd} 40.545n 0 44.495n 0 44.545n {vdd} 48.495n {vdd} 48.545n 0 60.495n 0 60.545n {vdd} 76.495n {vdd} 76.545n 0 84.495n 0 84.545n {vdd} 88.495n {vdd} 88.545n 0)
rdm7 dm7_src dm7 200
vdl0 dl0_src 0 pwl(0 0 20.495n 0 20.545n {vdd} 32.495n {vdd} 32.545n 0 44.495n 0 44.545n {vdd} 48.495n {vdd} 48.545n 0 56.495n 0 56.545n {vdd} 60.495n {vdd} 60.545n 0 68.495n 0 68.545n {vdd} 76.495n {vdd} 76.545n 0 80.495n 0 80.545n {vdd} 88.495n {vdd} 88.545n 0)
rdl0 dl0_src dl0 200
vdl1 dl1_src 0 pwl(0 {vdd} 12.495n {vdd} 12.545n 0 16.495n 0 16.545n {vdd} 24.495n {vdd} 24.545n 0 28.495n 0 28.545n {vdd} 32.495n {vdd} 32.545n 0 36.495n 0 36.545n {vdd} 44.495n {vdd} 44.545n 0 48.495n 0 48.545n {vdd} 64.495n {vdd} 64.545n 0 68.495n 0 68.545n {vdd} 76.495n {vdd} 76.545n 0 88.495n 0 88.545n {vdd})
rdl1 dl1_src dl1 200
vdl2 dl2_src 0 pwl(0 {vdd} 12.495n {vdd} 12.545n 0 24.495n 0 24.545n {vdd} 32.495n {vdd} 32.545n 0 36.495n 0 36.545n {vdd} 40.495n {vdd} 40.545n 0 48.495n 0 48.545n {vdd} 52.495n {vdd} 52.545n 0 56.495n 0 56.545n {vdd} 68.495n {vdd} 68.545n 0 72.495n 0 72.545n {vdd} 84.495n {vdd} 84.545n 0)
rdl2 dl2_src dl2 200
vdl3 dl3_src 0 pwl(0 0 8.495n 0 8.545n {vdd} 20.495n {vdd} 20.545n 0 28.495n 0 28.545n {vdd} 36.495n {vdd} 36.545n 0 44.495n 0 44.545n {vdd} 48.495n {vdd} 48.545n 0 52.495n 0 52.545n {vdd} 56.495n {vdd} 56.545n 0 60.495n 0 60.545n {vdd} 64.495n {vdd} 64.545n 0 68.495n 0 68.545n {vdd})
rdl3 dl3_src dl3 200
vdl4 dl4_src 0 pwl(0 {vdd} 32.495n {vdd} 32.545n 0 56.495n 0 56.545n {vdd} 60.495n {vdd} 60.545n 0 80.495n 0 80.545n {vdd} 88.495n {vdd} 88.545n 0)
rdl4 dl4_src dl4 200
vdl5 dl5_src 0 pwl(0 0 16.495n 0 16.545n {vdd} 24.495n {vdd} 24.545n 0 40.495n 0 40.545n {vdd} 44.495n {vdd} 44.545n 0 48.495n 0 48.545n {vdd} 52.495n {vdd} 52.545n 0 64.495n 0 64.545n {vdd} 80.495n {vdd} 80.545n 0 88.495n 0 88.545n {vdd})
rdl5 dl5_src dl5 200
vdl6 dl6_src 0 pwl(0 {vdd} 16.495n {vdd} 16.545n 0 24.495n 0 24.545n {vdd} 28.495n {vdd} 28.545n 0 40.495n 0 40.545n {vdd} 44.495n {vdd} 44.545n 0 48.495n 0 48.545n {vdd} 56.495n {vdd} 56.545n 0 64.495n 0 64.545n {vdd} 76.495n {vdd} 76.545n 0 80.495n 0 80.545n {vdd} 84.495n {vdd} 84.545n 0 88.495n 0 88.545n {vdd})
rdl6 dl6_src dl6 200
vdl7 dl7_src 0 pwl(0 {vdd} 12.495n {vdd} 12.545n 0 16.495n 0 16.545n {vdd} 20.495n {vdd} 20.545n 0 24.495n 0 24.545n {vdd} 28.495n {vdd} 28.545n 0 36.495n 0 36.545n {vdd} 56.495n {vdd} 56.545n 0 60.495n 0 60.545n {vdd} 64.495n {vdd} 64.545n 0 80.495n 0 80.545n {vdd})
rdl7 dl7_src dl7 200

* SERIALIZER AND LOADS
xser ckp ckn rst dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ mp mn lp ln sp sn ck250 vdd 0 tx_serializer
cmp mp 0 50f
cmn mn 0 50f
clp lp 0 25f
cln ln 0 25f
csp sp 0 75f
csn sn 0 75f
cck250 ck250 0 5f

.control
set num_threads=1
tran 2p 90n 0 10p

* EXPECTED SYMBOLS
compose expm values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0
compose expl values 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1

* SYMBOL GRID FROM THE STROBE
let sdiff = v(sp) - v(sn)
let mdiff = v(mp) - v(mn)
let ldiff = v(lp) - v(ln)
meas tran vrail avg v(vdd) from=1n to=2n
let vmid = vrail / 2
* Word 0 leaves the final stage on the strobe rising crossing that follows 8.12 ns.
let tgrid = 0
meas tran tgrid when sdiff=0 rise=1 td=8.12n
if tgrid > 0
  let errors = 0
  let n = 0
  while n < 160
    let tsample = tgrid + 0.5e-9 * n + 0.25e-9
    let vm = 0
    let vl = 0
    meas tran vm find mdiff at=$&tsample
    meas tran vl find ldiff at=$&tsample
    * an output within 0.1 V of the crossing counts as an error
    if (vm gt 0.1) ne (expm[n] gt 0.5) or abs(vm) lt 0.1
      let errors = errors + 1
    end
    if (vl gt 0.1) ne (expl[n] gt 0.5) or abs(vl) lt 0.1
      let errors = errors + 1
    end
    let n = n + 1
  end
  echo "errors = $&errors"
else
  echo "no strobe edge found, errors not counted"
end

* STROBE DUTY AND SKEW
* Duty is read on the differential strobe and skew on the single-ended midpoint crossings,
* over 40 periods near the end of the run.
let tstart = tgrid + 40e-9
let trise1 = 0
let trise41 = 0
meas tran trise1 when sdiff=0 rise=1 td=$&tstart
meas tran trise41 when sdiff=0 rise=41 td=$&tstart
let found = (trise1 gt 0) and (trise41 gt 0)
let hightime = 0
let skew = 0
let k = 1
while k <= 40
  let tr = 0
  let tf = 0
  let tpr = 0
  let tnf = 0
  let tpf = 0
  let tnr = 0
  meas tran tr when sdiff=0 rise=$&k td=$&tstart
  let tnear = tr - 0.2e-9
  meas tran tf when sdiff=0 fall=1 td=$&tr
  let tfnear = tf - 0.2e-9
  meas tran tpr when v(sp)=$&vmid rise=1 td=$&tnear
  meas tran tnf when v(sn)=$&vmid fall=1 td=$&tnear
  meas tran tpf when v(sp)=$&vmid fall=1 td=$&tfnear
  meas tran tnr when v(sn)=$&vmid rise=1 td=$&tfnear
  let found = found and (tr gt 0) and (tf gt 0) and (tpr gt 0) and (tnf gt 0) and (tpf gt 0) and (tnr gt 0)
  let hightime = hightime + tf - tr
  if abs(tpr - tnf) > skew
    let skew = abs(tpr - tnf)
  end
  if abs(tpf - tnr) > skew
    let skew = abs(tpf - tnr)
  end
  let k = k + 1
end
if found
  let period = (trise41 - trise1) / 40
  let duty = 1e12 * abs(hightime / 40 - period / 2)
  let skewps = 1e12 * skew
  echo "duty_error_ps = $&duty"
  echo "skew_ps = $&skewps"
else
  echo "strobe edges missing, duty and skew not measured"
end
.endc
.end
