* cmloop: phase margin of the common-mode loop of the whole macro in the hold
* phase (OTA, switched-capacitor CMFB, 2 pF loads, flip-around capacitors).
* Loop broken at ctrl where it enters the OTA (test point VTPC in th_core),
* Tian's double injection: voltage run (V on VTPC), current run (I into ctrlo).
*   T = -1/(1 - 1/(2(I1 V2 - V1 I2) - V1 - I2)),  V = v(ctrlo), I = i(VTPC)
* R1: the DC paths are set from the deck's own transient; the operating point is
* compared with the transient (op_error_mv) and no margin is reported beyond 5 mV.
.include top/wireloads.spice
.include top/clear_hold.spice
.include benches/common/hold_loop.spice
.control
set num_threads=1
if op_error_mv > 5
  echo "cmloop: the operating point differs from the transient by more than 5 mV; no margin reported"
else
  alter @v.xdut.xcore.vtpc[acmag] = 1
  ac dec 40 10k 10g
  let v1 = v(xdut.xcore.ctrlo)
  let i1 = i(v.xdut.xcore.vtpc)
  set pv = $curplot
  alter @v.xdut.xcore.vtpc[acmag] = 0
  alter iinc acmag=1
  ac dec 40 10k 10g
  let v2 = v(xdut.xcore.ctrlo)
  let i2 = i(v.xdut.xcore.vtpc)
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
