* hold_loop: the whole macro with its clock stopped in the hold phase for the AC
* benches (loop, cmloop), with the DC-only paths of the design review's R1.
* Included by benches/loop.sp and benches/cmloop.sp after the top netlists.
* Its control block runs first: a transient of 6 periods with the clock
* running, read at the end of the last hold; the DC paths set from it; the
* operating point in hold; op_error_mv, the largest difference between the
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
* A 1 Gohm servo (its pole with the ~1.3 pF of x sits near 120 Hz, 5 decades
* below the loop's crossover) in series with a source that the deck sets from
* its own transient closes each loop at DC at the transient's operating point:
*   V(x) = V(out) - Vsv, V(ctrl) = (V(outp) + V(outn))/2 - Vsvc
* The servos are 1e15 ohm (open) during that transient; the deck sets them to
* 1 Gohm for the operating point and the AC runs.
Rsvp outp nlp 1e15
Vsvp nlp xdut.xcore.xp dc 0.4
Rsvn outn nln 1e15
Vsvn nln xdut.xcore.xn dc 0.4
Bocm ocm 0 v=(v(outp)+v(outn))/2
Rsvc ocm nlc 1e15
Vsvc nlc xdut.xcore.ctrl dc 0
* The bootstrapped switches that conduct in hold (the flip switches) have no
* DC state: their boost capacitors are open at DC. The same servos hold each
* boost capacitor (top plate t over bottom plate bt) at its transient voltage.
Vcbfp ncbfp xdut.xcore.xsfp.bt dc {vdd}
Rcbfp ncbfp xdut.xcore.xsfp.t 1e15
Vcbfn ncbfn xdut.xcore.xsfn.bt dc {vdd}
Rcbfn ncbfn xdut.xcore.xsfn.t 1e15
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
meas tran cbfp find v(xdut.xcore.xsfp.t) at=1.1905u
meas tran bbfp find v(xdut.xcore.xsfp.bt) at=1.1905u
meas tran cbfn find v(xdut.xcore.xsfn.t) at=1.1905u
meas tran bbfn find v(xdut.xcore.xsfn.bt) at=1.1905u
let vcbfp = cbfp - bbfp
let vcbfn = cbfn - bbfn
alter vcbfp dc=$&vcbfp
alter vcbfn dc=$&vcbfn
alter rcbfp 1e9
alter rcbfn 1e9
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
.endc
