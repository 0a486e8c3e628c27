* ota: PMOS-input folded-cascode OTA, fully differential (first hand-sized cut).
* V(outp) - V(outn) = +A * (V(inp) - V(inn)). Input common mode vcmi ~ 0.28*vdd,
* output common mode vdd/2 set through ctrl by the CMFB.
* M1 with gate inp drains into foldn (the outn branch): a rising inp lowers its
* current, the NMOS cascode on that side takes more and pulls outn down.
.subckt ota inp inn outp outn foldp foldn ctrl vbp vbpc vbnc vbn vdd vss
* M0 tail, 200 uA: slew 2.55 pF * 40 V/us needs 102 uA; long L for output resistance.
XM0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M1 input pair, 100 uA each, wide for gm/Id ~ 12 (bandwidth) at moderate L.
XM1a foldn inp tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1b foldp inn tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M4 NMOS sinks at the folding nodes, 200 uA each (input 100 uA + cascode 100 uA).
XM4a foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4b foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M6 NMOS cascodes, 100 uA, short L for a high fold pole.
XM6a outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6b outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* M8 PMOS cascodes, 100 uA.
XM8a outp vbpc pcp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM8b outn vbpc pcn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M10 PMOS load sources, 100 uA, gate = ctrl from the CMFB.
XM10a pcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM10b pcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ota
