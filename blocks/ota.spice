* ota: PMOS-input folded-cascode OTA, fully differential, sized by the geometric
* program (the architecture, section "OTA sizing by geometric programming"; the
* GP report, section Sizes, gives every figure quoted below).
* V(outp) - V(outn) = +A * (V(inp) - V(inn)). Input common mode vcmi = 0.28 vdd;
* output common mode vdd/2, set through ctrl by the CMFB, which drives 6 of the
* 31 fingers of each load source (M10c); the other 25 (M10) sit on vbcm, the
* nominal level of ctrl. The GP's M10 is 150.66 um x 3.94 um: its whole gate,
* ~3.4 pF a side, on ctrl would divide the CMFB's 50-250 fF capacitors by 15 to
* 70 and leave a common-mode loop of ~0.3 MHz (outputs near the rail for ~20
* periods after start-up; the design failures, CMFB). The split keeps the GP's
* W, L and current per side; ctrl sees ~0.65 pF a side. Supply 221 uA at tt
* (0.40 mW at 1.8 V; budget 0.85 mW). The GP keeps 75 mV of Vds above Vdsat for
* each signal-path device at +/-0.3 V per side around vcmo, at every corner.
* M1a (gate inp) drains into foldn, the outn branch: a rising inp lowers its
* current, the NMOS cascode on that side takes more and pulls outn down.
* Fingers are at most 5 um wide (the kit's bins, as in the GP's sweeps); every
* finger width and L is on the 0.01 um grid.
.subckt ota inp inn outp outn foldp foldn ctrl vbcm vbp vbpc vbnc vbn vdd vss
* M0 tail, 100.3 uA: the slew bound (2.5 pF * 40 V/us) sets the current; the tail's
* headroom at ss_cold (vdd - vcmi - |Vgs1| = 1.17 V - 1.02 V) is the binding
* constraint, hence the width at the GP's bound (1000 um, Vdsat ~0.1 V); L 0.52 from
* the current-source bound (gds*0.5 V <= 10 % of I, replica at another Vds).
XM0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1000.00 l=0.52 nf=200 ad=290 as=290 pd=2001 ps=2001
* M1 input pair, 50.2 uA each, weak inversion (gm/Id ~ 16 at tt) for gm1 at low
* |Vgs|: bandwidth beta*gm1/C_L,eff >= 2pi*22.4 MHz with beta = 0.78 (Cgs1 is most
* of Cp; GP loop bandwidth 38.7 MHz at tt), NEF <= 3 (GP 2.99). Bulk on the common
* source (own n-well): no body effect, which is what the tail's headroom needs.
XM1a foldn inp tail tail sky130_fd_pr__pfet_01v8 w=174.30 l=0.38 nf=35 ad=50.55 as=50.55 pd=349.2 ps=349.2
XM1b foldp inn tail tail sky130_fd_pr__pfet_01v8 w=174.30 l=0.38 nf=35 ad=50.55 as=50.55 pd=349.2 ps=349.2
* M4 NMOS sinks at the folding nodes, 110.4 uA (I1 + Ic): L 4 um (the GP's bound) for
* gds4 in the gain; W for the swing bound (Vdsat4 + Vdsat6 + 0.15 V <= vdd/2 - 0.3 V)
* against the NEF bound (gm4 + gm10 <= 2 gm1).
XM4a foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=80.07 l=4.00 nf=17 ad=23.22 as=23.22 pd=160.7 ps=160.7
XM4b foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=80.07 l=4.00 nf=17 ad=23.22 as=23.22 pd=160.7 ps=160.7
* M6 NMOS cascodes, 60.2 uA (Ic >= 1.2 I1: not starved in slew): gm6/gds6 in the
* gain against the folding-node pole gm6/C_fold (GP 313 MHz at tt) in the PM bound.
XM6a outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=67.48 l=0.75 nf=14 ad=19.57 as=19.57 pd=135.5 ps=135.5
XM6b outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=67.48 l=0.75 nf=14 ad=19.57 as=19.57 pd=135.5 ps=135.5
* M8 PMOS cascodes, 60.2 uA: short L for the cascode pole gm8/C_pcas (GP 478 MHz).
XM8a outp vbpc pcp vdd sky130_fd_pr__pfet_01v8 w=70.50 l=0.37 nf=15 ad=20.45 as=20.45 pd=141.6 ps=141.6
XM8b outn vbpc pcn vdd sky130_fd_pr__pfet_01v8 w=70.50 l=0.37 nf=15 ad=20.45 as=20.45 pd=141.6 ps=141.6
* M10 PMOS load sources, 60.2 uA (M10 + M10c), gate = vbcm (M10) and ctrl (M10c): long L for gds10 in
* the gain (L near the GP's 4 um bound; gds*0.5 V <= 10 % of I), W for the upper
* swing bound (Vdsat10 + Vdsat8 + 0.15 V <= vdd/2 - 0.3 V).
XM10a pcp vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=121.50 l=3.94 nf=25 ad=35.24 as=35.24 pd=243.6 ps=243.6
XM10b pcn vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=121.50 l=3.94 nf=25 ad=35.24 as=35.24 pd=243.6 ps=243.6
* M10c: the CMFB's share of the load sources, 6 fingers of 4.86 um (19 %, 11.7 uA):
* a +/-19 % range of load current for the CMFB against ~0.65 pF a side on ctrl
XM10ca pcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=29.16 l=3.94 nf=6 ad=8.456 as=8.456 pd=58.9 ps=58.9
XM10cb pcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=29.16 l=3.94 nf=6 ad=8.456 as=8.456 pd=58.9 ps=58.9
.ends ota
