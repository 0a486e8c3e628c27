* cmfb: switched-capacitor common-mode feedback, double sampled

* Cc joins each output to ctrl. Two refresh capacitors a side take turns: one
* is charged to (vcmo, vbcm) while the other sits in parallel with Cc, so the
* common mode is held in track and in hold alike. At balance no charge moves,
* so ctrl - Vocm = vbcm - vcmo. A higher output common mode raises ctrl, which
* turns the OTA's PMOS loads down: negative feedback.
*
* Every switch sits mid-rail, so each is bootstrapped, at wsw = 1. The ctrl-side
* switch is cmfb_refsw, boosted from vbcm: a bootsw takes its boost charge from
* its driven side, and ctrl is a floating node.
.subckt cmfb outp outn ctrl vcmo vbcm p1 p1b p2 p2b vdd vss

* fixed capacitors, top plate on ctrl; the 250 fF unit of the sampling array
XCCP ctrl outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN ctrl outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* refresh capacitors, top plate on the ctrl side: set a on outputs in hold,
* set b in track
XCRP rcp rop sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCRN rcn ron sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCRPB rcpb ropb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCRNB rcnb ronb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* set a: refresh in track
XS1P vcmo rop p1 p1b vdd vss bootsw wsw=1
XS2P vbcm rcp p1 p1b vdd vss bootsw wsw=1
XS1N vcmo ron p1 p1b vdd vss bootsw wsw=1
XS2N vbcm rcn p1 p1b vdd vss bootsw wsw=1

* set a: on the outputs in hold
XS3P outp rop p2 p2b vdd vss bootsw wsw=1
XS4P vbcm ctrl rcp p2 p2b vdd vss cmfb_refsw
XS3N outn ron p2 p2b vdd vss bootsw wsw=1
XS4N vbcm ctrl rcn p2 p2b vdd vss cmfb_refsw

* set b: refresh in hold
XS5P vcmo ropb p2 p2b vdd vss bootsw wsw=1
XS6P vbcm rcpb p2 p2b vdd vss bootsw wsw=1
XS5N vcmo ronb p2 p2b vdd vss bootsw wsw=1
XS6N vbcm rcnb p2 p2b vdd vss bootsw wsw=1

* set b: on the outputs in track
XS7P outp ropb p1 p1b vdd vss bootsw wsw=1
XS8P vbcm ctrl rcpb p1 p1b vdd vss cmfb_refsw
XS7N outn ronb p1 p1b vdd vss bootsw wsw=1
XS8N vbcm ctrl rcnb p1 p1b vdd vss cmfb_refsw
.ends cmfb

* cmfb_refsw: bootsw (its wsw = 1 sizes and the reasons there) with the
* booster's input on ref and the main switch between a and b: gate =
* ref + Vcb while on, so Vgs = vdd - (a - ref), constant while a stays near ref.
.subckt cmfb_refsw ref a b ph phb vdd vss
XMSW a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 60 fF boost capacitor, top plate on t: (sqrt(30) - 0.15) um square
XCB t bt sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XMCH t g vdd t sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBD bt phb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN ref g m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cut between MIN and bt, open before MBD pulls bt down
XMTN m ph bt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTP m phb bt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPG g gp t t sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGU gp ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGK gp ph bt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGF gp g bt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGC g vdd gd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGD gd dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP dn ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN dn ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP gd dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmfb_refsw
