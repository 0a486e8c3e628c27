* bootsw: bootstrapped NMOS switch after Abo and Gray (constant Vgs ~ vdd)

* Ports: vin is the driven side, which the gate follows (gate = vin + Vcb while
* on); ph = 1 closes the switch, phb is its complement; wsw is the main switch
* width in um (L = 0.15 um), and the boost capacitor and helpers scale with it.
*
* Off (ph = 0): MBD holds the bottom plate bt at vss, MCH charges the top plate
* t to vdd, MGC and MGD discharge the gate g through a cascode, MGU holds gp
* (the gate of MPG) at vdd. On (ph = 1): MGK pulls gp down to bt, MPG joins t
* to g, MIN and the cut MTN, MTP join bt to vin, and MGF then keeps gp on bt,
* so that MPG sees Vgs = -Vcb and no more.
*
* The cut (MTN, MTP, gates ph and phb) opens at the ph edge, before MBD pulls bt
* down. Without it MIN, whose gate stays boosted for ~1 ns after ph falls,
* carried vin -> bt -> vss, and MCH, on as soon as g falls |Vtp| below t,
* dragged t and bt down while MIN still tied bt to vin. MIN stays in the path
* so that bt meets vin only once g is up, after MBD is off.
*
* Every device sees at most vdd + 0.1 V gate-source, gate-drain and
* drain-source; MCH and MPG sit in a well on t, and the cascode's lower drain
* gd is held at vdd while on.
*
* Boost capacitor: cap_mim_m3_1, top plate (capm, listed first) on t, the
* bottom plate (larger parasitic) on bt, which the input drives while on. MIM
* rather than MOS: linear, no oxide stress with t at vin + vdd, no dependence
* on inversion at ss_cold. Cb ~ 30 fF per um of wsw, about 10x the gate node
* (main gate ~1.9 fF/um plus helpers), side sqrt(30 fF * wsw / 2 fF/um2) -
* 0.15 um; below wsw = 2 it stays at its wsw = 2 value, 60 fF.
*
* Junction areas: ad = as = 0.29*W um2, pd = ps = 2*(W + 0.29) um.

.subckt bootsw vin vout ph phb vdd vss wsw=10
.param wi={max(0.42,wsw/8)} wh={max(0.42,wsw/10)} wc={max(1.5,wsw/2)} wch={max(5,wsw*0.75)}
+ wpg={max(0.84,wsw*0.075)} wd={max(1,wsw/10)} wgp={max(2.5,wsw/4)}
+ cbs={sqrt(30*max(wsw,2)/2)-0.15}

* main switch: minimum L for the lowest Ron per gate capacitance
XMSW vin g vout vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}

* boost capacitor, top plate on t
XCB t bt sky130_fd_pr__cap_mim_m3_1 w={cbs} l={cbs}

* MCH: W = 0.75*wsw (min 1 um). At turn-on t and bt float until MIN holds bt,
* and the gate's charge pulled them down (gp to -0.4 V) with a weak MCH; its
* gate is on g, so each um also adds to the charge taken from vin at turn-on.
* Floor 5 um: at small wsw the ph edge lifts t (gp and m empty into the
* floating bt) while g dips below vss, and t - g passed vdd + 0.1 V; the wider
* MCH holds t and loads g.
XMCH t g vdd t sky130_fd_pr__pfet_01v8 w={wch} l=0.15 ad={wch*0.29} as={wch*0.29} pd={2*(wch+0.29)} ps={2*(wch+0.29)}

* MBD: minimum size, so that bt falls slowly enough at turn-off for g to
* follow t down through MPG (at W = wsw/4, g - bt passed vdd + 0.4 V).
XMBD bt phb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MIN: gate on g; W = wsw/8, it only carries the gate node's charge, and its
* gate adds to that charge
XMIN vin g m vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}

* cut: a transmission gate, since either half alone leaves part of
* 0.6-1.2 V near threshold; W = wsw/8 like MIN
XMTN m ph bt vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
XMTP m phb bt vdd sky130_fd_pr__pfet_01v8 w={wi} l=0.15 ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}

* MPG: W = 0.075*wsw (min 0.84). Weak, so the gate rises in ~1 ns and
* g - vout stays near vdd when the switch closes onto a 0.6 V step (at wsw/4
* it reached vdd + 0.19 V); strong enough that g follows t down at turn-off.
* Floor 0.84: at 0.42 g lagged t at turn-off and g - bt (MGF) passed
* vdd + 0.1 V; its gate also steadies gp against the ph edge.
XMPG g gp t t sky130_fd_pr__pfet_01v8 w={wpg} l=0.15 ad={wpg*0.29} as={wpg*0.29} pd={2*(wpg+0.29)} ps={2*(wpg+0.29)}

* MGU holds gp at vdd while off; MGK starts the turn-on, pulling gp to bt (to
* vss it would put vin + vdd across MPG's oxide); MGF keeps gp on bt once g is
* high (MGK alone fails for vin near vdd - Vt)
XMGU gp ph vdd vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
XMGK gp ph bt vss sky130_fd_pr__nfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
XMGF gp g bt vss sky130_fd_pr__nfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}

* gate discharge: MGC (gate vdd, W = wsw/2, min 1.5) is the cascode that keeps gd
* below vdd while g is at vin + vdd. Its floor ties gd and g to vdd through
* its gate: at 0.5 um dn's fall pulled gd below vss and Vgs passed vdd + 0.1 V. MGD's gate dn is phb delayed by a slow
* local inverter, because gd must not fall before g does: with MGD on phb the
* small gd node fell in tens of ps, g in hundreds, and MGC's Vds reached 1.9 V
* at ss_cold. A gate discharged to bt by one device instead puts
* vin + vdd across that device's gate and drain.
XMGC g vdd gd vss sky130_fd_pr__nfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
XMGD gd dn vss vss sky130_fd_pr__nfet_01v8 w={wd} l=0.5 ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)}

* MDP long and weak (dn rises ~0.3 ns after ph falls), MDN fast (MGD off at
* once when ph rises)
XMDP dn ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN dn ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MGP holds gd at vdd while on and until dn rises, so that MGC sees
* g - vdd = vin (gd left floating at vdd - Vt gave 1.9 V, and at the edge was
* lifted to 2.0 V). MGD and MGP stay >= 1 um wide as loads on dn: at the
* minimum width ph's rising edge lifted dn to vdd + 0.12 V; MGP's floor is
* 2.5 um, since at 1 um dn still reached vdd + 0.1 V.
XMGP gd dn vdd vdd sky130_fd_pr__pfet_01v8 w={wgp} l=0.15 ad={wgp*0.29} as={wgp*0.29} pd={2*(wgp+0.29)} ps={2*(wgp+0.29)}
.ends bootsw
