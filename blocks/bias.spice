* bias: reference mirror, OTA gate voltages, DAC unit bias and the vcmo/vcmi references.
*
* 10 uA flows from vdd INTO iref (the bench or tester current source). Every
* mirror leg carries 10 uA: seven legs from vdd (~80 uA) and the 14.4 uA divider,
* 94.7 uA from vdd at tt, plus the 10 uA reference: 0.189 mW at 1.8 V against the
* 0.2 mW budget of bias and references (bias bench, from a transient).
*
* Mirror structure (NMOS master at iref, wide-swing cascode diodes throughout):
*   leg R  iref pin: M6 replica (gate vbnc) over M4 replica whose gate is the iref
*          node. The iref node is the master NMOS gate; no OTA gate is hung on the
*          pin itself (vbn has a leg of its own), so pad noise and pin capacitance
*          stay off the OTA sinks.
*   leg S  uncascoded M4 replica into a PMOS diode: the one leg that needs no vbnc,
*          so the mirror cannot rest at zero current (every cascoded leg waits for
*          vbnc, and vbnc is fed from here); with the clamp XR3 at the pin, the
*          block starts from any supply ramp without a separate start-up circuit.
*   leg C  vbnc: M6 replica diode over a triode NMOS with the same gate (Sooch
*          cascode bias). The triode device sets the folding-node level to
*          about Vdsat(M4) + 90..120 mV, and tracks the sink's overdrive over corners.
*   legs P, PC, CM: cascoded NMOS sinks (iref, vbnc) into PMOS replica diodes for
*          vbp (tail), vbpc (wide-swing PMOS cascode, Sooch top device) and vbcm
*          (M10 replica diode-connected through an M8 replica, so the replica load
*          source sits at the OTA's own drain voltage).
*   legs N, D: PMOS copies of the leg-S diode into wide-swing NMOS diodes:
*          vbn (M4 replica) and vbd (the trim DAC's unit replica, its drain held at
*          the folding-node level through an M6-density cascode, R4). Neither
*          depends on vbpc or vbcm, so the sinks and the DAC keep their currents
*          when the PMOS load replicas run out of headroom (ss_cold, 1.62 V).
* References: res_high_po divider of 50 equal units (w = 1 um, l = 6.5 um, 2.49 kOhm
* each at tt; 125 kOhm in all, 14.4 uA at 1.8 V): 25 units vdd-vcmo, 11 units
* vcmo-vcmi, 14 units vcmi-vss, so vcmo = 25/50 vdd and vcmi = 14/50 = 0.28 vdd
* by unit ratio. Thevenin resistance 31 kOhm (vcmo), 25 kOhm (vcmi): the CMFB
* capacitors' common-mode charge each period (2 Cr (ctrl - vbcm)) shifts vcmo by
* Q f R; at 10 uA (45 kOhm) a 50 mV ctrl offset with Cr = 0.25 pF gave 4.8 mV.
.subckt bias iref vbp vbpc vbnc vbn vbd vbcm vcmo vcmi vdd vss
*
* ======================= REPLICA BLOCK (follow the OTA) ==========================
* Each replica runs at its OTA group's current density: same L, W scaled by
* 10 uA / I_ota. From the OTA sized by the geometric program (its report,
* section Sizes; groups M0..M10):
*   M0 tail PMOS   w=1000   l=0.52 100.3 uA -> replica w=99.7  l=0.52 nf=20 10 uA
*   M4 sink NMOS   w=80.07  l=4    110.4 uA -> replica w=7.25  l=4    nf=1  10 uA
*   M6 casc NMOS   w=67.48  l=0.75  60.2 uA -> replica w=11.21 l=0.75 nf=2  10 uA
*   M8 casc PMOS   w=70.5   l=0.37  60.2 uA -> replica w=11.71 l=0.37 nf=3  10 uA
*   M10 load PMOS  w=150.66 l=3.94  60.2 uA -> replica w=25.03 l=3.94 nf=5  10 uA
*                  (M10 + M10c together: the OTA splits the load's fingers between
*                  vbcm and ctrl; the replica is the whole source at ctrl = vbcm)
* The kit's current per um depends on the finger width: at equal Vgs, Vds the
* finger counts above match the OTA's per-um current within +0.8 % (M4), +0.4 %
* (M6), +0.1 % (M0), -0.7 % (M10) at tt and ss_cold; M8 (a cascode: sets a gate
* level, not a current) is +4 % at nf=3, -5 % at nf=2.
* When the OTA is re-sized, rewrite the replica widths here (and nowhere else):
* W_replica = W_ota * 10 uA / I_ota, L_replica = L_ota. The two triode "Sooch"
* devices (XC3, XQ4) set the saturation margins and are re-checked by the bias
* bench (fold_v, m10_vsd) after any change. The PMOS mirror devices XS2, XC1,
* XN1, XD1 (w=4 l=2) replicate nothing: a 1:1 mirror, ~1.2 % sigma.
* ================================================================================
*
* leg R: reference input (10 uA from the pin)
XR1 iref vbnc r1 vss sky130_fd_pr__nfet_01v8 w=11.21 l=0.75 nf=2 ad=3.25 as=3.25 pd=23.0 ps=23.0
* ^ M6 replica: holds the master's drain at the folding-node level (wide swing)
XR2 r1 iref vss vss sky130_fd_pr__nfet_01v8 w=7.25 l=4 nf=1 ad=2.1 as=2.1 pd=15.08 ps=15.08
* ^ M4 replica, the master NMOS; its gate is the iref node
XR3 iref iref r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ start-up clamp: while vbnc is still 0 the cascode XR1 is off and a current
*   source into iref has nowhere to go (an ideal one drove the pin to ~1200 V and
*   the transient failed); this diode hands the reference to XR2 until XR1 takes
*   over. In operation its Vgs = iref - r1 ~ 0.45 V: subthreshold, and whatever it
*   carries still flows through XR2, so the mirror ratio is unchanged.
*
* leg S: start-up-safe feeder (no cascode: conducts as soon as iref rises)
XS1 s1 iref vss vss sky130_fd_pr__nfet_01v8 w=7.25 l=4 nf=1 ad=2.1 as=2.1 pd=15.08 ps=15.08
* ^ M4 replica sink, 10 uA; its drain sits at vdd - Vsg ~ 0.5..0.9 V against the
*   master's ~0.3 V: ~1 % of CLM error at l=4, shared by legs C, N and D
XS2 s1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ PMOS master diode: gate of the sources of legs C, N and D
*
* leg C: vbnc (NMOS cascode gate)
XC1 vbnc s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ 10 uA copy of XS2
XC2 vbnc vbnc c1 vss sky130_fd_pr__nfet_01v8 w=11.21 l=0.75 nf=2 ad=3.25 as=3.25 pd=23.0 ps=23.0
* ^ M6 replica diode: vbnc - V(c1) = Vgs of M6, body effect included (source at c1)
XC3 c1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ triode device: V(c1) = folding-node level, Vdsat(M4) + 88..120 mV over the
*   corners (0.24 V ff_cold .. 0.37 V ss_hot): the sinks stay saturated and the
*   NMOS cascodes keep their swing; same L as M4, so it tracks M4's overdrive.
*
* leg P: vbp (gate of the PMOS tail source M0)
XP1 p1 iref vss vss sky130_fd_pr__nfet_01v8 w=7.25 l=4 nf=1 ad=2.1 as=2.1 pd=15.08 ps=15.08
XP2 vbp vbnc p1 vss sky130_fd_pr__nfet_01v8 w=11.21 l=0.75 nf=2 ad=3.25 as=3.25 pd=23.0 ps=23.0
* ^ cascoded 10 uA sink (M4 + M6 replicas, the master's own drain voltage)
XP3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=99.7 l=0.52 nf=20 ad=28.91 as=28.91 pd=199.98 ps=199.98
* ^ M0 replica diode at tail density: tail = 10.03 x 10 uA = 100.3 uA
*
* leg PC: vbpc (gate of the PMOS cascodes M8), wide swing
XQ1 q1 iref vss vss sky130_fd_pr__nfet_01v8 w=7.25 l=4 nf=1 ad=2.1 as=2.1 pd=15.08 ps=15.08
XQ2 vbpc vbnc q1 vss sky130_fd_pr__nfet_01v8 w=11.21 l=0.75 nf=2 ad=3.25 as=3.25 pd=23.0 ps=23.0
XQ3 vbpc vbpc q2 vdd sky130_fd_pr__pfet_01v8 w=11.71 l=0.37 nf=3 ad=3.4 as=3.4 pd=24.0 ps=24.0
* ^ M8 replica diode, source at q2 like M8's source at the load's drain
XQ4 q2 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ^ triode top device: vdd - V(q2) = the load sources' Vsd = Vdsat(M10) + 80..113 mV
*
* leg CM: vbcm (nominal gate of the PMOS load sources M10, the CMFB's reference)
XM1 m1 iref vss vss sky130_fd_pr__nfet_01v8 w=7.25 l=4 nf=1 ad=2.1 as=2.1 pd=15.08 ps=15.08
XM2 vbcm vbnc m1 vss sky130_fd_pr__nfet_01v8 w=11.21 l=0.75 nf=2 ad=3.25 as=3.25 pd=23.0 ps=23.0
XM3 vbcm vbpc m2 vdd sky130_fd_pr__pfet_01v8 w=11.71 l=0.37 nf=3 ad=3.4 as=3.4 pd=24.0 ps=24.0
* ^ M8 replica: puts the M10 replica's drain where M10's drain sits in the OTA
XM4 m2 vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=25.03 l=3.94 nf=5 ad=7.26 as=7.26 pd=50.64 ps=50.64
* ^ M10 replica, gate at the cascode's drain (wide-swing diode): vbcm makes
*   6.02 x 10 uA = 60.2 uA in each load source at the OTA's own drain voltage
*
* leg N: vbn (gate of the NMOS sinks M4)
XN1 vbn s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ 10 uA copy of the leg-S PMOS diode (Vsd ~0.9 V against the diode's ~1.3 V:
*   ~2 % of CLM). Deliberately not from vbcm/vbpc: the sinks' bias must not hang
*   on the PMOS load replicas, which lose headroom first at ss_cold.
XN3 vbn vbnc n2 vss sky130_fd_pr__nfet_01v8 w=11.21 l=0.75 nf=2 ad=3.25 as=3.25 pd=23.0 ps=23.0
XN4 n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=7.25 l=4 nf=1 ad=2.1 as=2.1 pd=15.08 ps=15.08
* ^ M4 replica, drain at the folding-node level: sinks = 11.04 x 10 uA = 110.4 uA
*
* leg D: vbd (gate of the trim DAC's unit sinks, R4)
XD1 vbd s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ 10 uA copy of the leg-S PMOS diode (Vsd ~1.1 V, close to the diode's own)
XD3 vbd vbnc d2 vss sky130_fd_pr__nfet_01v8 w=11.21 l=0.75 nf=2 ad=3.25 as=3.25 pd=23.0 ps=23.0
* ^ M6-density cascode: holds the replica's drain at the folding-node level, where
*   the DAC units' drains sit (less their switch drop of ~2 mV)
* ======================= IU TUNING (one number) ==================================
* The DAC unit is w=12 l=12. This diode is N such units in parallel (mult = m = N):
*   Iu = 10 uA / N.   N = 20 -> Iu = 0.50 uA: the whole macro's trim bench read
*   1.77 mV a step with N = 10 at tt (the OTA's gm1 and beta of the GP's sizing),
*   so N = 20 puts the step at ~0.89 mV against the 0.9 mV target (R6).
XD4 d2 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 mult=20 m=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ================================================================================
*
* Decoupling (cap_mim_m3_1, 2 fF/um2; capm top plate first, on the bias net; the
* metal3 bottom plate with its substrate parasitic on the quiet supply). PMOS gate
* nets to vdd, NMOS gate nets to vss, so that each gate-source voltage holds.
XKP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25 m=1
* ^ 1 pF: tail gate against kicks through M0's Cgd from the source node
XKQ vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25 m=1
XKM vbcm vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2
* ^ 2.5 pF: the CMFB's Cr capacitors take their charge from vbcm each track phase
XKC vbnc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 m=1
XKN vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 m=1
*
* References: the divider (units numbered from the top of each section)
XRT01 vdd rt1 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT02 rt1 rt2 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT03 rt2 rt3 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT04 rt3 rt4 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT05 rt4 rt5 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT06 rt5 rt6 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT07 rt6 rt7 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT08 rt7 rt8 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT09 rt8 rt9 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT10 rt9 rt10 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT11 rt10 rt11 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT12 rt11 rt12 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT13 rt12 rt13 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT14 rt13 rt14 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT15 rt14 rt15 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT16 rt15 rt16 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT17 rt16 rt17 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT18 rt17 rt18 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT19 rt18 rt19 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT20 rt19 rt20 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT21 rt20 rt21 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT22 rt21 rt22 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT23 rt22 rt23 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT24 rt23 rt24 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRT25 rt24 vcmo vss sky130_fd_pr__res_high_po w=1 l=6.5
XRM01 vcmo rm1 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRM02 rm1 rm2 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRM03 rm2 rm3 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRM04 rm3 rm4 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRM05 rm4 rm5 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRM06 rm5 rm6 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRM07 rm6 rm7 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRM08 rm7 rm8 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRM09 rm8 rm9 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRM10 rm9 rm10 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRM11 rm10 vcmi vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB01 vcmi rb1 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB02 rb1 rb2 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB03 rb2 rb3 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB04 rb3 rb4 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB05 rb4 rb5 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB06 rb5 rb6 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB07 rb6 rb7 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB08 rb7 rb8 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB09 rb8 rb9 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB10 rb9 rb10 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB11 rb10 rb11 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB12 rb11 rb12 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB13 rb12 rb13 vss sky130_fd_pr__res_high_po w=1 l=6.5
XRB14 rb13 vss vss sky130_fd_pr__res_high_po w=1 l=6.5
* vcmo, vcmi decoupling, split between the rails in the divider's own ratio
* (capacitive divider, unit 20 x 20 um = 0.8 pF): vcmo 10 units to vdd and 10 to
* vss (16 pF), vcmi 7 units to vdd and 18 to vss (20 pF, 7/25 = 0.28). The
* capacitors divide the supply as the resistors do, so the references follow a
* supply ramp (start-up) and supply noise at once, with no 45 kOhm x C settling,
* while the full capacitance absorbs the switched x plates' and CMFB capacitors'
* charge (a switched 1 pF landing 0.6 V off vcmi moves it 30 mV uncancelled; the
* two sides' opposite charges cancel to their skew and mismatch). Bottom plates
* (metal3, the larger substrate parasitic) on the rails.
XKO1 vcmo vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10
XKO2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10
XKI1 vcmi vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=7
XKI2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=18
.ends bias
