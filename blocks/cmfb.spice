* cmfb: switched-capacitor common-mode feedback of the OTA.
*
*   .subckt cmfb outp outn ctrl vcmo vbcm p1 p1b p2 p2b vdd vss
*   ctrl  the gate of the OTA's PMOS load sources
*   vcmo  output common-mode reference (vdd/2); vbcm nominal ctrl level (bias)
*
* Cc from each output to ctrl, always. Cr per side: in p1 charged to vcmo on its
* output side and vbcm on its ctrl side; in p2 put in parallel with Cc.
* At equilibrium no charge moves in p2, so ctrl - Vocm = vbcm - vcmo, that is
* ctrl = vbcm + (Vocm - vcmo).
*
* Loop sign: a higher output common mode raises ctrl, at once through Cc and
* in the mean through Cr; a higher ctrl turns the PMOS loads down, so the
* output common mode falls: negative feedback. Checked with a stand-in for
* the OTA's common mode (loads 100 uA/V on ctrl, 5 uA sink mismatch, CM gain
* 100, 2 pF per output), from empty capacitors and outputs at 0 V: at tt,
* ss_cold and ff_cold the output CM is within 1 mV of its final value by
* period 8-10; the final value sits 7-15 mV below the stand-in's own finite-gain
* level, the switches' charge injection.
*
* Sizes:
*   Cc = Cr = 250 fF a side. ctrl carries the gates of the OTA's CMFB share of
*   its load sources (M10c, 6 fingers of 4.86 um x 3.94 um a side, ~0.65 pF a
*   side with Cgd) besides 2 Cc: from an empty start (ctrl at 0 V, outputs at
*   the rail) each hold moves ctrl by ~2 Cr / (C_M10c + 2 Cc + 2 Cr) = 22 % of
*   its error, ~9 periods to come within 0.1 V; near balance each period
*   leaves Cc/(Cc + Cr) = 0.5 of the charge error (startup row 20 periods).
*   The first cut had Cc = 50 fF, Cr = 40 fF, sized against a stand-in OTA:
*   with the GP's 3.4 pF a side of load gate on ctrl it left a common-mode
*   loop of ~0.3 MHz and outputs at the rail for ~20 periods (the design
*   failures, CMFB). Each output sees Cc = 250 fF in track, 500 fF in hold.
*   cap_mim_m3_1: 250 fF -> w = l = 11.03 um (the sampling capacitor's unit)
*   (2 fF/um2 * (w + 0.15)^2). Top plate (capm, listed first) on the ctrl
*   side, the high-impedance node; bottom plate on the driven side (outputs,
*   or vcmo through the switch).
*   Switches: every one sits mid-rail (vcmo ~ 0.9 V, vbcm ~ 0.9-1.1 V, outputs
*   0.6-1.2 V, ctrl), so each is a bootsw (R3), with wsw = 1: Ron ~ 1.1 kOhm
*   tt, 2 kOhm ss_hot, RC with 500 fF <= 1 ns; and little channel charge
*   (~1.4 fC at wsw = 1, half of it injected), which offsets the output
*   common mode by ~Qinj/Cr ~ 3 mV at most, the same on both sides.
*   Each bootsw's driven side (vin) is the DC node it is referenced to:
*   vcmo, vbcm in p1; the output in p2. The ctrl-side p2 switch cannot take
*   ctrl as its vin: a bootsw draws (Cbt + Ct + Cg)*vin (~5-8 fC at wsw = 1)
*   from its vin node at every turn-on and dumps it to vss while off, a
*   ~25 MOhm load that pulled the floating ctrl node 0.5 V off balance on the
*   dev bench. It is cmfb_refsw below: the same booster, referenced to vbcm
*   (stiff, and within the CM error of ctrl), its main switch between Cr and
*   ctrl, so it takes no charge from ctrl.

.subckt cmfb outp outn ctrl vcmo vbcm p1 p1b p2 p2b vdd vss
* fixed capacitors, top plate on ctrl
XCCP ctrl outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN ctrl outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* refresh capacitors: top plate on the ctrl side (rcp, rcn), bottom on the
* output side (rop, ron)
XCRP rcp rop sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCRN rcn ron sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* p1: refresh to (vcmo, vbcm)
XS1P vcmo rop p1 p1b vdd vss bootsw wsw=1
XS2P vbcm rcp p1 p1b vdd vss bootsw wsw=1
XS1N vcmo ron p1 p1b vdd vss bootsw wsw=1
XS2N vbcm rcn p1 p1b vdd vss bootsw wsw=1
* p2: in parallel with Cc
XS3P outp rop p2 p2b vdd vss bootsw wsw=1
XS4P vbcm ctrl rcp p2 p2b vdd vss cmfb_refsw
XS3N outn ron p2 p2b vdd vss bootsw wsw=1
XS4N vbcm ctrl rcn p2 p2b vdd vss cmfb_refsw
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
XMIN ref g bt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
