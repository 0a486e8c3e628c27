* trimdac: sign-magnitude offset-trim DAC

.subckt trimdac foldp foldn t4 t3 t2 t1 t0 vbd vdd vss

* unit sinks, one instance each
* Weak-inversion units (w=12 l=12) keep their current nearly independent of the
* Vds left below the cascodes, and each instance draws its own mismatch.

* bit 3, 8 units
XU3_0 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_1 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_2 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_3 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_4 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_5 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_6 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_7 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bit 2, 4 units
XU2_0 s2 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU2_1 s2 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU2_2 s2 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU2_3 s2 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bit 1, 2 units
XU1_0 s1 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU1_1 s1 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bit 0, 1 unit
XU0_0 s0 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* switch, then cascode at the folding node, per side
* The cascodes keep the sinks' drain capacitance off the folding nodes. Every
* bit repeats the unit's switch and cascode with m= its weight, so that each
* has the unit's current density: fingers of 0.42 um bin differently in the kit.
XSP3 cp3 gp3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP3 foldp von cp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3 cn3 gn3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN3 foldn von cn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2 cp2 gp2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP2 foldp von cp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2 cn2 gn2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN2 foldn von cn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1 cp1 gp1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP1 foldp von cp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1 cn1 gn1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN1 foldn von cn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP0 cp0 gp0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP0 foldp von cp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN0 cn0 gn0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN0 foldn von cn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode gate von, from vbd
* leg A: a unit replica into a PMOS diode of large area, for a close copy
XA1 pa vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XA2 pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* leg B: the PMOS copy into an LSB cascode replica
XB1 von pa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB2 von von b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* LSB switch replica, on
XB3 b1 vdd b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* triode device (Sooch), whose drop sets the sinks' Vds
XB4 b2 von vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* complements and NOR gates
* gp_k = NOR(tkb, t4) steers bit k into foldp, gn_k = NOR(tkb, t4b) into foldn
* t4b
XI4P t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
XI3P t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGp3P1 xp3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGp3P2 gp3 t4 xp3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGp3N1 gp3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGp3N2 gp3 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGn3P1 xn3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn3P2 gn3 t4b xn3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn3N1 gn3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGn3N2 gn3 t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
XI2P t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGp2P1 xp2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGp2P2 gp2 t4 xp2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGp2N1 gp2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGp2N2 gp2 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGn2P1 xn2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn2P2 gn2 t4b xn2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn2N1 gn2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGn2N2 gn2 t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
XI1P t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGp1P1 xp1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGp1P2 gp1 t4 xp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGp1N1 gp1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGp1N2 gp1 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGn1P1 xn1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn1P2 gn1 t4b xn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn1N1 gn1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGn1N2 gn1 t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0
XI0P t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0N t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGp0P1 xp0 t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGp0P2 gp0 t4 xp0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGp0N1 gp0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGp0N2 gp0 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGn0P1 xn0 t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn0P2 gn0 t4b xn0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn0N1 gn0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGn0N2 gn0 t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trimdac
