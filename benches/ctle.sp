ctle block bench: rx_front from a 100 ohm source into six slicer loads

.include $ROOT/analog/rx_front.spice

xfront padp padn t0 t1 t2 b0 b1 b2 iref outp outn vdd 0 rx_front

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref dc 100u
rref iref 0 200k
cref iref 0 50f

* SOURCE
vsp srcp 0 dc {vdd/2} ac 0.5
vsn srcn 0 dc {vdd/2} ac -0.5
rsp srcp padp 50
rsn srcn padn 50

* CODES
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* SLICER LOAD
* Six slicers present up to about 8 fF a pin in evaluation, plus the 100 um route, so 100 fF is a
* little above their sum.
clp outp 0 100f
cln outn 0 100f

.csparam vsupply = {vdd}

.control
set num_threads=1
op
let vcm = (v(outp) + v(outn)) / 2
echo "vcm_out_v = $&vcm"

* TAIL MARGIN
* The pads are moved to 0.825 V, the floor of the driver's common mode, where the tail has the least room.
alter vsp dc = 0.825
alter vsn dc = 0.825
op
let margin = (v(xfront.xctle.sp) - @m.xfront.xctle.xmtp.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
echo "tail_margin_mv = $&margin"
alter vsp dc = vsupply / 2
alter vsn dc = vsupply / 2

* BOOST SWEEP
* The bandwidth is read where the gain falls 3 dB below its highest value, so a peaked code counts from its peak.
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alter vb0 dc = bit0 * vsupply
  alter vb1 dc = bit1 * vsupply
  alter vb2 dc = bit2 * vsupply
  ac dec 40 1e6 20e9
  let gain = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
  let gdc = -999
  let g1g = -999
  let gmax = -999
  meas ac gdc find gain at=1e6
  meas ac g1g find gain at=1e9
  meas ac gmax max gain
  if gdc > -999
    echo "dc_gain_db_code$code = $&gdc"
  end
  if g1g > -999 & gdc > -999
    let peak = g1g - gdc
    echo "peak_db_code$code = $&peak"
  end
  if gmax > -999
    let edge = gmax - 3
    let fbw = -1
    meas ac fbw when gain=edge cross=last
    if fbw > 0
      let bw = fbw / 1e9
      echo "bw_ghz_code$code = $&bw"
    end
  end
  if $code = 0
    let zin = real((v(padp) - v(padn)) * 100 / ((v(srcp) - v(srcn)) - (v(padp) - v(padn))))
    let rt = -1
    meas ac rt find zin at=1e6
    if rt > 0
      echo "rterm_ohm = $&rt"
    end
  end
end
.endc

.end
