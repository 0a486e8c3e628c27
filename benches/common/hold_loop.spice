* hold_loop: the whole macro with its clock stopped in the hold phase for the AC
* benches (loop, cmloop), with the DC-only paths of the design review's R1.
* Included by benches/loop.sp and benches/cmloop.sp after the top netlists.
* Its control block runs first: a transient of 12 periods with the clock
* running, read at the end of the last hold; the DC paths set from it; the
* operating point in hold (references held at their transient levels, see
* below); op_error_mv, the largest difference between the
* operating point and the transient over outp, outn, xp, xn, ctrl, foldp and
* foldn; and ron_flip_ohm. The including deck reports its margin only when
* op_error_mv <= 5 (design review R1).
*
* clk is 0 for the operating point (hold: p2 = 1) and runs at 5 MS/s in the
* transient that sets the DC paths. Inputs at the common mode through 50 ohm.
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vclk clk 0 dc 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
Ecm cm 0 vdd 0 0.5
Rsp cm vinp 50
Rsn cm vinn 50
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 clear_hold
CLP outp 0 2p
CLN outn 0 2p
* DC-only paths (R1): in hold, x and ctrl meet the rest only through capacitors.
* A 10 Mohm servo in series with a source that the deck sets from its own
* transient closes each loop at DC at the transient's operating point. 10 Mohm,
* not 1 Gohm: ctrl and x carry several junctions, each with ngspice's gmin
* (1e-12 S), whose ~3 pA dropped 3.5 mV across 1 Gohm. Against the nodes' own
* impedance at the crossovers (x: ~4 kohm at 30 MHz; ctrl: ~30 kohm at 3 MHz)
* 10 Mohm loads them by 0.04-0.3 %; its pole with x (~13 us) is near 12 kHz:
*   V(x) = V(out) - Vsv, V(ctrl) = (V(outp) + V(outn))/2 - Vsvc
* The servos stay in during the transient too, where they carry ~pA: the
* transient then starts from an operating point near its steady state.
Rsvp outp nlp 1e7
Vsvp nlp xdut.xcore.xp dc {0.22*vdd}
Rsvn outn nln 1e7
Vsvn nln xdut.xcore.xn dc {0.22*vdd}
Bocm ocm 0 v=(v(outp)+v(outn))/2
Rsvc ocm nlc 1e7
Vsvc nlc xdut.xcore.ctrl dc 0
* The bootstrapped switches that conduct in hold (the flip switches and the
* CMFB's hold-phase switches) have no DC state: their boost capacitors are open
* at DC. The same servos hold each boost capacitor (top plate t over bottom
* plate bt) at its transient voltage.
Vcbfp ncbfp xdut.xcore.xsfp.bt dc {0.92*vdd}
Rcbfp ncbfp xdut.xcore.xsfp.t 1e7
Vcbfn ncbfn xdut.xcore.xsfn.bt dc {0.92*vdd}
Rcbfn ncbfn xdut.xcore.xsfn.t 1e7
Vcbc3p ncbc3p xdut.xcore.xcmfb.xs3p.bt dc {0.92*vdd}
Rcbc3p ncbc3p xdut.xcore.xcmfb.xs3p.t 1e7
Vcbc3n ncbc3n xdut.xcore.xcmfb.xs3n.bt dc {0.92*vdd}
Rcbc3n ncbc3n xdut.xcore.xcmfb.xs3n.t 1e7
Vcbc4p ncbc4p xdut.xcore.xcmfb.xs4p.bt dc {0.92*vdd}
Rcbc4p ncbc4p xdut.xcore.xcmfb.xs4p.t 1e7
Vcbc4n ncbc4n xdut.xcore.xcmfb.xs4n.bt dc {0.92*vdd}
Rcbc4n ncbc4n xdut.xcore.xcmfb.xs4n.t 1e7
* The references that the switches load (vcmo, vcmi, vbcm) sit a few mV lower
* in the running circuit than at DC: each bootstrapped switch draws the charge
* of its boost capacitor's parasitics from its driven side at every turn-on
* (~0.5 uA from vbcm and ~0.4 uA from vcmo at tt). For the operating point,
* DC currents out of these nodes, solved from the transient's levels, stand in
* for that average load; they are 0 in the transient and carry no AC.
Irfo xdut.vcmo 0 dc 0
Irfi xdut.vcmi 0 dc 0
Irfb xdut.vbcm 0 dc 0
* Tian probe currents (0 until a bench injects): into the OTA-side nodes of the
* test points VTPP, VTPN (OTA inputs) and VTPC (ctrl at the OTA).
Iinp 0 xdut.xcore.xop dc 0 ac 0
Iinn 0 xdut.xcore.xon dc 0 ac 0
Iinc 0 xdut.xcore.ctrlo dc 0 ac 0
* on-resistance of a flip switch (wsw as in th_core) at vcmo, clocked by the
* macro's own p2 in the transient, ~10 uA through it while on (R3)
Vronin ronin 0 {vdd/2}
XRON ronin ronout xdut.p2 xdut.p2b vdd 0 bootsw wsw=12
Rron ronout ronlo 50k
Vronlo ronlo 0 {vdd/2-0.5}
.control
set num_threads=1
* first the hold-phase operating point with the servos at their first guesses,
* to set ctrl's servo at vbcm (its nominal level); the transient starts there
op
let svc0 = v(xdut.vcmo) - v(xdut.vbcm)
alter vsvc dc=$&svc0
* 12 periods with the clock running (the common mode is within ~10 mV of
* its steady value after ~10); read at the end of the last hold
tran 0.2n 2.4u 0 0.5n
meas tran top find v(outp) at=2.3905u
meas tran ton find v(outn) at=2.3905u
meas tran txp find v(xdut.xcore.xp) at=2.3905u
meas tran txn find v(xdut.xcore.xn) at=2.3905u
meas tran tct find v(xdut.xcore.ctrl) at=2.3905u
meas tran tfp find v(xdut.foldp) at=2.3905u
meas tran tfn find v(xdut.foldn) at=2.3905u
meas tran rona find v(ronin) at=2.3905u
meas tran ronb find v(ronout) at=2.3905u
meas tran ronc find v(ronlo) at=2.3905u
let ron_ohm = 50e3 * (rona - ronb) / (ronb - ronc)
echo "ron_flip_ohm = $&ron_ohm"
let svp = top - txp
let svn = ton - txn
let svc = (top + ton)/2 - tct
alter vsvp dc=$&svp
alter vsvn dc=$&svn
alter vsvc dc=$&svc
meas tran cbfp find v(xdut.xcore.xsfp.t) at=2.3905u
meas tran bbfp find v(xdut.xcore.xsfp.bt) at=2.3905u
let vcbfp = cbfp - bbfp
alter vcbfp dc=$&vcbfp
meas tran cbfn find v(xdut.xcore.xsfn.t) at=2.3905u
meas tran bbfn find v(xdut.xcore.xsfn.bt) at=2.3905u
let vcbfn = cbfn - bbfn
alter vcbfn dc=$&vcbfn
meas tran cbc3p find v(xdut.xcore.xcmfb.xs3p.t) at=2.3905u
meas tran bbc3p find v(xdut.xcore.xcmfb.xs3p.bt) at=2.3905u
let vcbc3p = cbc3p - bbc3p
alter vcbc3p dc=$&vcbc3p
meas tran cbc3n find v(xdut.xcore.xcmfb.xs3n.t) at=2.3905u
meas tran bbc3n find v(xdut.xcore.xcmfb.xs3n.bt) at=2.3905u
let vcbc3n = cbc3n - bbc3n
alter vcbc3n dc=$&vcbc3n
meas tran cbc4p find v(xdut.xcore.xcmfb.xs4p.t) at=2.3905u
meas tran bbc4p find v(xdut.xcore.xcmfb.xs4p.bt) at=2.3905u
let vcbc4p = cbc4p - bbc4p
alter vcbc4p dc=$&vcbc4p
meas tran cbc4n find v(xdut.xcore.xcmfb.xs4n.t) at=2.3905u
meas tran bbc4n find v(xdut.xcore.xcmfb.xs4n.bt) at=2.3905u
let vcbc4n = cbc4n - bbc4n
alter vcbc4n dc=$&vcbc4n
meas tran rfo find v(xdut.vcmo) at=2.3905u
meas tran rfi find v(xdut.vcmi) at=2.3905u
meas tran rfb find v(xdut.vbcm) at=2.3905u
* the references' DC response to 1 uA out of each (vcmo and vcmi share a
* divider; vbcm is a bias leg of its own), then the currents that put them at
* the transient's levels
op
let o0 = v(xdut.vcmo)
let i0 = v(xdut.vcmi)
let b0 = v(xdut.vbcm)
alter irfo dc=1e-6
op
let joo = (v(xdut.vcmo) - op2.o0)/1e-6
let jio = (v(xdut.vcmi) - op2.i0)/1e-6
alter irfo dc=0
alter irfi dc=1e-6
op
let joi = (v(xdut.vcmo) - op2.o0)/1e-6
let jii = (v(xdut.vcmi) - op2.i0)/1e-6
alter irfi dc=0
alter irfb dc=1e-6
op
let jbb = (v(xdut.vbcm) - op2.b0)/1e-6
let dvo = tran1.rfo - op2.o0
let dvi = tran1.rfi - op2.i0
let det = op3.joo*op4.jii - op4.joi*op3.jio
let cio = (op4.jii*dvo - op4.joi*dvi)/det
let cii = (op3.joo*dvi - op3.jio*dvo)/det
let cib = (tran1.rfb - op2.b0)/jbb
echo "ref_load_ua: vcmo $&cio vcmi $&cii vbcm $&cib"
alter irfo dc=$&cio
alter irfi dc=$&cii
alter irfb dc=$&cib
op
* the servos' 10 Mohm carry the nodes' leakage (junctions, off switches: ~1 nA
* at 125 C, ~10 mV): one correction of each servo's source puts x and ctrl at
* their transient levels relative to the outputs
let cxp = (v(xdut.xcore.xp) - v(outp)) - (tran1.txp - tran1.top)
let cxn = (v(xdut.xcore.xn) - v(outn)) - (tran1.txn - tran1.ton)
let ccc = (v(xdut.xcore.ctrl) - (v(outp) + v(outn))/2) - (tran1.tct - (tran1.top + tran1.ton)/2)
let svp2 = tran1.svp + cxp
let svn2 = tran1.svn + cxn
let svc2 = tran1.svc + ccc
alter vsvp dc=$&svp2
alter vsvn dc=$&svn2
alter vsvc dc=$&svc2
op
let e1 = abs(v(outp) - tran1.top)
let e2 = abs(v(outn) - tran1.ton)
let e3 = abs(v(xdut.xcore.xp) - tran1.txp)
let e4 = abs(v(xdut.xcore.xn) - tran1.txn)
let e5 = abs(v(xdut.xcore.ctrl) - tran1.tct)
let e6 = abs(v(xdut.foldp) - tran1.tfp)
let e7 = abs(v(xdut.foldn) - tran1.tfn)
compose op_errs values $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7
let op_error_mv = 1e3 * vecmax(op_errs)
let vout_dc = 1e3 * (v(outp) - v(outn))
let eo = 1e3*e1
let ex = 1e3*e3
let ec = 1e3*e5
let ef = 1e3*e6
echo "op_err_out_mv = $&eo"
echo "op_err_x_mv = $&ex"
echo "op_err_ctrl_mv = $&ec"
echo "op_err_fold_mv = $&ef"
echo "op_error_mv = $&op_error_mv"
echo "vout_op_mv = $&vout_dc"
.endc
