* loop: phase margin of the differential hold-phase loop of the whole macro,
* with its 2 pF loads, flip-around capacitors, switch resistance and CMFB.
* Loop broken at the OTA inputs (test points VTPP/VTPN in th_core), Tian's
* double injection, differential: voltage run (V on both test points, opposite
* phase), current run (I into both OTA-side nodes, opposite phase).
*   T = -1/(1 - 1/(2(I1 V2 - V1 I2) - V1 - I2)),  V = v(xop), I = i(VTPP)
* R1: the DC paths are set from the deck's own transient; the operating point is
* compared with the transient (op_error_mv) and no margin is reported beyond 5 mV.
.include top/wireloads.spice
.include top/clear_hold.spice
.include benches/common/hold_loop.spice
.control
set num_threads=1
* 6 periods with the clock running; read at the end of the last hold
tran 0.2n 1.2u 0 0.5n
meas tran top find v(outp) at=1.1905u
meas tran ton find v(outn) at=1.1905u
meas tran txp find v(xdut.xcore.xp) at=1.1905u
meas tran txn find v(xdut.xcore.xn) at=1.1905u
meas tran tct find v(xdut.xcore.ctrl) at=1.1905u
meas tran tfp find v(xdut.foldp) at=1.1905u
meas tran tfn find v(xdut.foldn) at=1.1905u
meas tran rona find v(ronin) at=1.1905u
meas tran ronb find v(ronout) at=1.1905u
meas tran ronc find v(ronlo) at=1.1905u
let ron_ohm = 50e3 * (rona - ronb) / (ronb - ronc)
echo "ron_flip_ohm = $&ron_ohm"
let svp = top - txp
let svn = ton - txn
let svc = (top + ton)/2 - tct
alter vsvp dc=$&svp
alter vsvn dc=$&svn
alter vsvc dc=$&svc
alter rsvp 1e9
alter rsvn 1e9
alter rsvc 1e9
op
let e1 = abs(v(outp) - tran1.top)
let e2 = abs(v(outn) - tran1.ton)
let e3 = abs(v(xdut.xcore.xp) - tran1.txp)
let e4 = abs(v(xdut.xcore.xn) - tran1.txn)
let e5 = abs(v(xdut.xcore.ctrl) - tran1.tct)
let e6 = abs(v(xdut.foldp) - tran1.tfp)
let e7 = abs(v(xdut.foldn) - tran1.tfn)
let op_error_mv = 1e3 * e1
if e2 > op_error_mv/1e3
  let op_error_mv = 1e3 * e2
end
if e3 > op_error_mv/1e3
  let op_error_mv = 1e3 * e3
end
if e4 > op_error_mv/1e3
  let op_error_mv = 1e3 * e4
end
if e5 > op_error_mv/1e3
  let op_error_mv = 1e3 * e5
end
if e6 > op_error_mv/1e3
  let op_error_mv = 1e3 * e6
end
if e7 > op_error_mv/1e3
  let op_error_mv = 1e3 * e7
end
let vout_dc = v(outp) - v(outn)
echo "op_error_mv = $&op_error_mv"
echo "vout_op_mv = $&vout_dc"
if op_error_mv > 5
  echo "loop: the operating point differs from the transient by more than 5 mV; no margin reported"
else
  alter @v.xdut.xcore.vtpp[acmag] = 1
  alter @v.xdut.xcore.vtpn[acmag] = 1
  alter @v.xdut.xcore.vtpn[acphase] = 180
  ac dec 40 10k 10g
  let v1 = v(xdut.xcore.xop)
  let i1 = i(v.xdut.xcore.vtpp)
  alter @v.xdut.xcore.vtpp[acmag] = 0
  alter @v.xdut.xcore.vtpn[acmag] = 0
  alter iinp acmag=1
  alter iinn acmag=1
  alter iinn acphase=180
  ac dec 40 10k 10g
  let v2 = v(xdut.xcore.xop)
  let i2 = i(v.xdut.xcore.vtpp)
  let tl = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) - ac1.v1 - i2))
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let t0 = tmag[0]
  meas ac ugf when tmag=1 fall=1
  meas ac phu find tph at=ugf
  let pm_deg = 180 + phu
  let ugf_mhz = ugf/1e6
  let dc_loop_db = 20*log10(t0)
  echo "loop_gain_db = $&dc_loop_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
