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
if op_error_mv > 5
  echo "loop: the operating point differs from the transient by more than 5 mV; no margin reported"
else
  alter @v.xdut.xcore.vtpp[acmag] = 1
  alter @v.xdut.xcore.vtpn[acmag] = 1
  alter @v.xdut.xcore.vtpn[acphase] = 180
  ac dec 40 10k 10g
  let v1 = v(xdut.xcore.xop)
  let i1 = i(v.xdut.xcore.vtpp)
  set pv = $curplot
  alter @v.xdut.xcore.vtpp[acmag] = 0
  alter @v.xdut.xcore.vtpn[acmag] = 0
  alter iinp acmag=1
  alter iinn acmag=1
  alter iinn acphase=180
  ac dec 40 10k 10g
  let v2 = v(xdut.xcore.xop)
  let i2 = i(v.xdut.xcore.vtpp)
  let tl = -1/(1 - 1/(2*({$pv}.i1*v2 - {$pv}.v1*i2) - {$pv}.v1 - i2))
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
