* trimdac: sign-magnitude offset-trim DAC at the OTA's folding nodes (R4, R6).
*
* t4 steers (0: current into foldp, 1: into foldn); t3..t0 enable binary groups of
* 8, 4, 2, 1 unit sinks. t3..t0 = 0 turns every switch off: codes 0 and 16 add no
* current at either node (the untrimmed state). Only true bits arrive on the pins;
* the complements are made here. Pins are static, at 0 or vdd.
*
* Bit cell (weight w): w unit sinks -> s_k; per side a switch (gate at vdd logic
* level) then a cascode (gate von) -> fold node. The cascode keeps the long-L
* sinks' drain capacitance off the folding node: sinks straight at the node
* (the first cut) showed it 0.6 pF, four times the node's own.
* (Tried: cascode below a switch at the fold node: 5 fF off, but 33..41 fF on at
* 316 MHz; longer cascodes (l=1, 2) add channel capacitance: both worse.)
* Switch and cascode widths follow the weight, so every bit has the same drop
* and the same s_k: equal unit Vds, equal weights at the major carry (R4).
*
* Unit sink: nfet w=12 l=12, gate vbd from the bias block's own leg (its unit
* replica sets Iu = 0.5 uA; see IU TUNING there), weak inversion (Vdsat 0.07..
* 0.12 V): saturated at the 0.11..0.16 V its drain gets below the cascode, where
* its current hardly depends on Vds. Each unit is its own instance, so each
* carries its own mismatch draw. Unit mismatch from the kit's model (threshold
* only, 3.356 mV um / sqrt(W L)): sigma(Vt) = 0.28 mV at W L = 144 um2; with
* gm/Id = 14..20 /V at 0.5-1 uA over the corners, sigma(Iu)/Iu = 0.39..0.57 %, half
* the 1 % budget. (A w=4 l=16 unit, strong inversion, had to sit at its knee
* below the cascode: each bit's cascode Vt then moved its current ~4 %/V x 3..7 mV,
* and the major-carry sigma was 0.09..0.13 LSB instead of the units' 0.02.)
*
* von: made here from vbd (no extra pin). Leg A: a unit replica in saturation
* into a PMOS diode (~1 uA); leg B: a 1:1 PMOS copy into the LSB cascode replica
* (diode), the LSB switch replica (on) and a triode NMOS with gate von (w=0.42
* l=3, Sooch bias): its drop is the sinks' Vds, 0.107 (ss_cold) .. 0.159 V
* (ss_hot), which leaves the cascodes 0.1 V or more at the folding-node levels
* the bias block sets (0.24..0.36 V). 2 uA idle (3.6 uW at 1.8 V); at |code| = 15,
* 30.6 uW against the 30 uW DAC budget.
* Capacitance the DAC adds at a folding node (dac bench, fold at 0.3 V, all bits
* on / all off): 6..12 fF / 12..24 fF at 316 MHz (the folding-node pole's range),
* against 30 fF (20 % of ~150 fF). Below that the sinks' drain capacitance shows
* through the cascodes' finite gain: 58..121 fF at 31.6 MHz, as a doublet with a
* time constant of C_s/gm(cascode) ~ a few ns (fast against 80 ns of settling).
* Logic: minimum inverters and NOR2 gates; gp_k = t_k AND NOT t4 = NOR(tkb, t4),
* gn_k = t_k AND t4 = NOR(tkb, t4b).
.subckt trimdac foldp foldn t4 t3 t2 t1 t0 vbd vdd vss
*
* ---- unit sinks (8 + 4 + 2 + 1 separate instances) ----
* bit 3: 8 unit(s) into node s3
XU3_0 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_1 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_2 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_3 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_4 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_5 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_6 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU3_7 s3 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* bit 2: 4 unit(s) into node s2
XU2_0 s2 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU2_1 s2 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU2_2 s2 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU2_3 s2 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* bit 1: 2 unit(s) into node s1
XU1_0 s1 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XU1_1 s1 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* bit 0: 1 unit(s) into node s0
XU0_0 s0 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
*
* ---- per side: switch (w=0.42 l=0.15 per unit, ~1 mV at 0.5 uA) then cascode at the
* fold node (w=0.42 l=0.5 per unit, 2.1 uA/um: weak inversion, Vdsat ~0.08 V);
* m = the bit's weight, so every bit's devices have the unit's geometry and current
* density (nf fingers of 0.42 um bin differently in the kit: w=1.68 nf=4 gave
* 0.66x the current of four separate 0.42 um devices) ----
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
*
* ---- von: cascode gate level, from vbd ----
XA1 pa vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XA2 pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ PMOS diode, large area (w l = 160 um2): leg B's copy within ~1 %
XB1 von pa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB2 von von b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ LSB cascode replica, diode: von = V(b1) + Vgs(cascode)
XB3 b1 vdd b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ LSB switch replica, on
XB4 b2 von vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ triode device (Sooch): V(b2) = the sinks' Vds, 0.11..0.16 V over corners
*
* ---- complements and gates (static logic, minimum devices) ----
* t4b = NOT t4
XI4P t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3: t3b = NOT t3; gp3 = NOR(t3b, t4); gn3 = NOR(t3b, t4b)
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
* bit 2: t2b = NOT t2; gp2 = NOR(t2b, t4); gn2 = NOR(t2b, t4b)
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
* bit 1: t1b = NOT t1; gp1 = NOR(t1b, t4); gn1 = NOR(t1b, t4b)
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
* bit 0: t0b = NOT t0; gp0 = NOR(t0b, t4); gn0 = NOR(t0b, t4b)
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
