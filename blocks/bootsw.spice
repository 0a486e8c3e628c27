* bootsw: bootstrapped NMOS switch after Abo and Gray (constant Vgs ~ vdd).
*
*   .subckt bootsw vin vout ph phb vdd vss wsw=10
*   vin   driven side: the gate follows this node (gate = vin + Vcb in the on phase)
*   vout  other side of the main switch
*   ph    1 = on (switch conducts), phb its complement
*   wsw   width of the main switch in um (L = 0.15 um); the boost capacitor and
*         the helper devices scale with it.
*
* Off phase (ph = 0): the bottom plate bt is held at vss (MBD), the top plate t is
* charged to vdd (MCH), the gate g is pulled to vss through a cascode (MGC,
* MGD), so that no device sees g at vin + vdd across it, and gp (gate of the
* PMOS that joins t to g) is held at vdd (MGU).
* On phase (ph = 1): MGK pulls gp down to bt, MPG joins t to g, g rises, MIN
* joins bt to vin; then gp follows bt through MGF, so MPG sees Vgs = -Vcb and no
* more. The gate then sits at vin + vdd*Cb/(Cb + Cg), Cg the gate-node parasitic.
*
* Stress (every device, gate-source, gate-drain, drain-source <= vdd + 0.1 V;
* the bench prints the worst transient value): MCH and MPG have their n-well
* on t, which stays at or above vdd - 0.1 V except at the turn-on edge; the
* gate is discharged through a cascode whose lower drain is held at vdd while on.
*
* Boost capacitor: cap_mim_m3_1, top plate (capm, listed first) on t, bottom
* plate (metal3, the larger parasitic to the substrate) on bt, which vin drives
* in the on phase, so that this parasitic does not divide the boost. MIM rather
* than a MOS capacitor: it is linear, has no oxide stress with t at vin + vdd
* above the substrate, and its value does not depend on inversion at ss_cold.
* Size: Cb ~ 30 fF per um of wsw, about 10x the gate-node parasitic (main gate
* ~1.9 fF/um of wsw plus helper junctions and MIN's gate), so the boost loss is
* ~10 % and Vgs moves by only ~Cg/Cb * vin over the input range.
*   cb side: (sqrt(30 fF * wsw / 2 fF/um2) - 0.15) um; wsw = 10 -> 12.1 um.
*   Below wsw = 2 the helpers sit at the minimum width (0.42 um) and no longer
*   shrink with wsw, so Cb stays at its wsw = 2 value, 60 fF.
*
* Measured (benches/bootsw.sp, ideal 0.2 ns ph/phb edges; wsw = 10):
*   Ron 0.6-1.2 V: tt 87-94, ss_cold 90-102, ss_hot 141-156, ff_cold 46-48,
*   ff_hot 105-115 ohm; Vgs 1.49-1.83 V; worst stress over vdd 0.06 (ff_hot)
*   to 0.095 V (ss_cold), limit 0.1 V. Driven by clkgen (its real edges and
*   true/complement skew) the worst is 0.084 V (ss_cold).
*
* Junction areas: ad = as = 0.29*W um2, pd = ps = 2*(W + 0.29) um.

.subckt bootsw vin vout ph phb vdd vss wsw=10
.param wi={max(0.42,wsw/4)} wh={max(0.42,wsw/10)} wc={max(0.42,wsw/2)} wch={max(0.42,wsw)} wpg={max(0.42,wsw*0.075)}
+ wd={max(1,wsw/10)} wgp={max(1,wsw/4)}
+ cbs={sqrt(30*max(wsw,2)/2)-0.15}

* main switch: L minimum for the lowest Ron per gate capacitance; W = wsw.
XMSW vin g vout vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}

* boost capacitor, top plate on t.
XCB t bt sky130_fd_pr__cap_mim_m3_1 w={cbs} l={cbs}

* MCH: charges t to vdd while off (g = 0); well on t. W = wsw, not the
* wsw/10 that recharging alone needs: at turn-on the pair t, bt floats (MBD
* just off, MIN not yet on) and the charge that the gate takes pulled it down,
* bt to -0.4 V and gp with it (ph - gp = 2.2 V at 1.8 V). A strong MCH holds t at
* vdd until g passes vdd - |Vtp|, by which time MIN holds bt.
XMCH t g vdd t sky130_fd_pr__pfet_01v8 w={wch} l=0.15 ad={wch*0.29} as={wch*0.29} pd={2*(wch+0.29)} ps={2*(wch+0.29)}
* MBD: holds the bottom plate at vss while off; W = wsw/4 to pull bt down fast at
* the end of the on phase (it discharges Cb's bottom side and MIN's channel).
XMBD bt phb vss vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
* MIN: joins bt to vin while on (gate g, Vgs = vdd); W = wsw/4: it only carries
* the current that charges the gate node, a few fF per um of wsw.
XMIN vin g bt vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
* MPG: joins t to the gate while on; well on t. W = 0.075*wsw (min 0.42):
* weak enough that the gate rises slowly (90 % in ~1 ns), so the far side
* follows and g - vout stays near vdd when the switch closes onto a 0.6 V step,
* and the bt dip stays small (see MCH); strong enough that at the turn-off edge
* g follows t down as MBD takes bt down (at wsw/20, g - bt reached vdd + 0.13 V
* at ss; at wsw/4, g - vout reached vdd + 0.19 V at turn-on).
XMPG g gp t t sky130_fd_pr__pfet_01v8 w={wpg} l=0.15 ad={wpg*0.29} as={wpg*0.29} pd={2*(wpg+0.29)} ps={2*(wpg+0.29)}
* MGU: holds gp at vdd while off (gate ph); off while on, since gp = vin <= vdd.
XMGU gp ph vdd vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
* MGK: starts the turn-on, pulling gp to bt (not to vss: gp at vss would put
* vin + vdd across MPG's oxide).
XMGK gp ph bt vss sky130_fd_pr__nfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
* MGF: keeps gp on bt once g is high (MGK alone fails for vin near vdd - Vt).
XMGF gp g bt vss sky130_fd_pr__nfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
* MGC, MGD: discharge the gate while off; MGC (gate vdd) is the cascode that
* keeps MGD's drain gd below vdd while g is at vin + vdd. MGC W = wsw/2.
* MGD's gate is dn, phb delayed by a slow local inverter (MDP, MDN): at the
* turn-off edge MBD takes bt, and with it t and g, down first, and gd must not
* fall before g does (MGC Vds reached 1.9 V at ss_cold, 1.62 V, with MGD on phb
* directly: the tiny gd node falls in tens of ps, g in hundreds).
* The gate still reaches vss within ~1 ns (the sampling instant is set by
* p1e, not by this edge). A gate discharged to bt instead (one device, no
* cascode) was tried: its gate-drain then sees phb - g = -(vin + vdd).
XMGC g vdd gd vss sky130_fd_pr__nfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
XMGD gd dn vss vss sky130_fd_pr__nfet_01v8 w={wd} l=0.5 ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
* MDP (long L, weak: dn rises ~0.3 ns after ph falls), MDN (fast: MGD off at once
* when ph rises).
XMDP dn ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN dn ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MGD W >= 1 um and MGP W >= 1 um also load dn: at the minimum width ph's
* rising edge, coupled through MDP and MDN, lifted dn to vdd + 0.12 V (wsw = 4).
* MGP: holds gd at vdd while on and until dn rises, so that MGC sees
* g - vdd = vin (not vin + Vt, 1.9 V at ss_cold, 1.62 V, when gd floated at
* vdd - Vt; and gd left floating at the edge was lifted to 2.0 V); off while off.
XMGP gd dn vdd vdd sky130_fd_pr__pfet_01v8 w={wgp} l=0.15 ad={wgp*0.29} as={wgp*0.29} pd={2*(wgp+0.29)} ps={2*(wgp+0.29)}
.ends bootsw
