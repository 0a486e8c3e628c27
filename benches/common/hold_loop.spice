* hold_loop: the whole macro with its clock stopped in the hold phase for the AC
* benches (loop, cmloop), with the DC-only paths of the design review's R1.
* Included by benches/loop.sp and benches/cmloop.sp after the top netlists.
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
