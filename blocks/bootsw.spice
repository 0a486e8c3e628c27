* bootsw: bootstrapped NMOS switch after Abo and Gray

.subckt bootsw vin vout ph phb vdd vss wsw=10
* Keep every device within vdd + 0.1 V between any two terminals. MCH and MPG
* sit in a well on t for this, and the gate discharge is cascoded.

* helper widths, with floors for small switches
.param wi={max(0.42,wsw/8)} wh={max(0.42,wsw/10)} wc={max(1.5,wsw/2)} wch={max(5,wsw*0.75)}
+ wpg={max(0.84,wsw*0.075)} wd={max(1,wsw/10)} wgp={max(2.5,wsw/4)}
+ cbs={sqrt(30*max(wsw,2)/2)-0.15}

* main switch
XMSW vin g vout vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}

* boost capacitor, top plate on t
* Use MIM rather than MOS: it is linear and takes t at vin + vdd without oxide
* stress. About 30 fF per um of wsw, ten times the gate node, and 60 fF at least.
XCB t bt sky130_fd_pr__cap_mim_m3_1 w={cbs} l={cbs}

* top plate to vdd while off
* MCH is wide (0.75 wsw, 5 um at least) to hold t and the floating bt at the
* ph edges against the gate's charge.
XMCH t g vdd t sky130_fd_pr__pfet_01v8 w={wch} l=0.15 ad={wch*0.29} as={wch*0.29} pd={2*(wch+0.29)} ps={2*(wch+0.29)}

* bottom plate to vss while off
* Minimum size, so that bt falls slowly enough at turn-off for g to follow t
* down through MPG.
XMBD bt phb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bottom plate to vin while on: MIN, then the cut
* The cut opens at the ph edge, before MBD pulls bt down, because MIN's gate
* stays boosted after ph falls and would join vin to vss. It is a transmission
* gate because either half alone is near threshold over part of the input range.
XMIN vin g m vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
XMTN m ph bt vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
XMTP m phb bt vdd sky130_fd_pr__pfet_01v8 w={wi} l=0.15 ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}

* top plate to gate
* MPG is weak (0.075 wsw) so that the gate rises slowly and vout can follow a
* full-scale step. At least 0.84 um, so that g follows t down at turn-off.
XMPG g gp t t sky130_fd_pr__pfet_01v8 w={wpg} l=0.15 ad={wpg*0.29} as={wpg*0.29} pd={2*(wpg+0.29)} ps={2*(wpg+0.29)}

* MPG's gate
* MGK pulls gp to bt, not to vss, which would put vin + vdd across MPG's oxide.
* MGF then holds gp on bt, where MGK alone fails for vin near vdd - Vt.
XMGU gp ph vdd vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
XMGK gp ph bt vss sky130_fd_pr__nfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
XMGF gp g bt vss sky130_fd_pr__nfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}

* gate discharge through the cascode MGC
* MGD's gate dn comes from a slow local inverter, so that gd does not fall
* before g does. MGC's floor of 1.5 um keeps gd from being pulled below vss.
XMGC g vdd gd vss sky130_fd_pr__nfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
XMGD gd dn vss vss sky130_fd_pr__nfet_01v8 w={wd} l=0.5 ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)}

* local inverter: MDP long and weak for a late rise, MDN fast
XMDP dn ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN dn ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gd to vdd while on and until dn rises
* MGD and MGP stay at least 1 um and 2.5 um wide as loads that keep the ph edge
* from lifting dn above vdd.
XMGP gd dn vdd vdd sky130_fd_pr__pfet_01v8 w={wgp} l=0.15 ad={wgp*0.29} as={wgp*0.29} pd={2*(wgp+0.29)} ps={2*(wgp+0.29)}
.ends bootsw
