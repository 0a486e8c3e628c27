* bias: OTA bias and references

.subckt bias iref vbp vbpc vbnc vbn vbd vbcm vcmo vcmi vdd vss
* Each replica copies its OTA group's L and current density at the 10 uA of a
* leg, so its width must be rewritten whenever the OTA is re-sized.

* reference leg, M4 and M6 replicas
XR1 iref vbnc r1 vss sky130_fd_pr__nfet_01v8 w=14.25 l=0.72 nf=3 ad=4.132 as=4.132 pd=29.08 ps=29.08
XR2 r1 iref vss vss sky130_fd_pr__nfet_01v8 w=6.84 l=4.00 nf=2 ad=1.984 as=1.984 pd=14.26 ps=14.26
* start-up clamp, off once vbnc is up
XR3 iref iref r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feeder leg, uncascoded so that it needs no start-up
XS1 s1 iref vss vss sky130_fd_pr__nfet_01v8 w=6.84 l=4.00 nf=2 ad=1.984 as=1.984 pd=14.26 ps=14.26
* PMOS mirror, wide to stay saturated at ss_cold and low supply
XS2 s1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* vbnc: M6 replica over a triode device at the folding-node level
XC1 vbnc s1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC2 vbnc vbnc c1 vss sky130_fd_pr__nfet_01v8 w=14.25 l=0.72 nf=3 ad=4.132 as=4.132 pd=29.08 ps=29.08
XC3 c1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbp: M0 replica, drain at the tail's level through an M1 replica on vcmi
XP1 p1 iref vss vss sky130_fd_pr__nfet_01v8 w=6.84 l=4.00 nf=2 ad=1.984 as=1.984 pd=14.26 ps=14.26
XP2 vbp vbnc p1 vss sky130_fd_pr__nfet_01v8 w=14.25 l=0.72 nf=3 ad=4.132 as=4.132 pd=29.08 ps=29.08
XP4 vbp vcmi tr tr sky130_fd_pr__pfet_01v8 w=24.45 l=0.42 nf=5 ad=7.09 as=7.09 pd=49.48 ps=49.48
XP3 tr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=57.60 l=1.84 nf=12 ad=16.7 as=16.7 pd=115.8 ps=115.8

* vbpc: M8 replica over a triode device at the load sources' Vsd
XQ1 q1 iref vss vss sky130_fd_pr__nfet_01v8 w=6.84 l=4.00 nf=2 ad=1.984 as=1.984 pd=14.26 ps=14.26
XQ2 vbpc vbnc q1 vss sky130_fd_pr__nfet_01v8 w=14.25 l=0.72 nf=3 ad=4.132 as=4.132 pd=29.08 ps=29.08
XQ3 vbpc vbpc q2 vdd sky130_fd_pr__pfet_01v8 w=14.01 l=0.44 nf=3 ad=4.063 as=4.063 pd=28.6 ps=28.6
XQ4 q2 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=3 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vbcm: M10 replica, drain held at the OTA's load drain by an M8 replica
XM1 m1 iref vss vss sky130_fd_pr__nfet_01v8 w=6.84 l=4.00 nf=2 ad=1.984 as=1.984 pd=14.26 ps=14.26
XM2 vbcm vbnc m1 vss sky130_fd_pr__nfet_01v8 w=14.25 l=0.72 nf=3 ad=4.132 as=4.132 pd=29.08 ps=29.08
XM3 vbcm vbpc m2 vdd sky130_fd_pr__pfet_01v8 w=14.01 l=0.44 nf=3 ad=4.063 as=4.063 pd=28.6 ps=28.6
XM4 m2 vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=13.65 l=2.00 nf=3 ad=3.958 as=3.958 pd=27.88 ps=27.88

* vbn: M4 replica fed from the PMOS mirror
XN1 vbn s1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN3 vbn vbnc n2 vss sky130_fd_pr__nfet_01v8 w=14.25 l=0.72 nf=3 ad=4.132 as=4.132 pd=29.08 ps=29.08
* XN4 is 1 % wider than two OTA fingers, so that sinks and loads balance with
* ctrl at vbcm. The OTA's inner fingers carry more current than a replica's
* (the kit's diffusion-length model).
XN4 n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.91 l=4.00 nf=2 ad=2.003 as=2.003 pd=14.39 ps=14.39

* vbd: 20 trim DAC units, drain at the folding-node level
XD1 vbd s1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XD3 vbd vbnc d2 vss sky130_fd_pr__nfet_01v8 w=14.25 l=0.72 nf=3 ad=4.132 as=4.132 pd=29.08 ps=29.08
XD4 d2 vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 mult=20 m=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* decoupling
XKP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25 m=1
XKQ vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25 m=1
XKM vbcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8
XKC vbnc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 m=1
XKN vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 m=1

* vcmr divider, 50 equal units: vcmr = vdd/2, the buffer's reference
* units 1.41 um wide, the kit generator's width; 8 uA a string
* Nothing loads it, so the x plates' charge on vcmi does not reach vcmo.
XRT01 vdd rt1 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT02 rt1 rt2 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT03 rt2 rt3 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT04 rt3 rt4 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT05 rt4 rt5 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT06 rt5 rt6 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT07 rt6 rt7 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT08 rt7 rt8 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT09 rt8 rt9 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT10 rt9 rt10 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT11 rt10 rt11 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT12 rt11 rt12 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT13 rt12 rt13 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT14 rt13 rt14 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT15 rt14 rt15 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT16 rt15 rt16 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT17 rt16 rt17 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT18 rt17 rt18 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT19 rt18 rt19 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT20 rt19 rt20 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT21 rt20 rt21 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT22 rt21 rt22 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT23 rt22 rt23 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT24 rt23 rt24 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRT25 rt24 vcmr vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB01 vcmr rb1 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB02 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB03 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB04 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB05 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB06 rb5 rb6 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB07 rb6 rb7 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB08 rb7 rb8 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB09 rb8 rb9 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB10 rb9 rb10 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB11 rb10 rb11 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB12 rb11 rb12 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB13 rb12 rb13 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB14 rb13 rb14 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB15 rb14 rb15 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB16 rb15 rb16 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB17 rb16 rb17 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB18 rb17 rb18 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB19 rb18 rb19 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB20 rb19 rb20 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB21 rb20 rb21 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB22 rb21 rb22 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB23 rb22 rb23 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB24 rb23 rb24 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRB25 rb24 vss vss sky130_fd_pr__res_high_po w=1.41 l=18.3

* vcmi divider from vcmo, 25 units: vcmi = 11/25 vcmo = 0.22 vdd
* The buffer holds it, and it is the buffer's sink, with no bias of its own
* to overshoot at power-up.
XRI01 vcmo ri1 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI02 ri1 ri2 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI03 ri2 ri3 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI04 ri3 ri4 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI05 ri4 ri5 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI06 ri5 ri6 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI07 ri6 ri7 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI08 ri7 ri8 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI09 ri8 ri9 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI10 ri9 ri10 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI11 ri10 ri11 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI12 ri11 ri12 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI13 ri12 ri13 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRI14 ri13 vcmi vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRJ01 vcmi rj1 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRJ02 rj1 rj2 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRJ03 rj2 rj3 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRJ04 rj3 rj4 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRJ05 rj4 rj5 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRJ06 rj5 rj6 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRJ07 rj6 rj7 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRJ08 rj7 rj8 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRJ09 rj8 rj9 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRJ10 rj9 rj10 vss sky130_fd_pr__res_high_po w=1.41 l=18.3
XRJ11 rj10 vss vss sky130_fd_pr__res_high_po w=1.41 l=18.3

* vcmo buffer: vcmo follows vcmr
* The CMFB's bootstrapped switches draw their boost charge from vcmo at each
* phase edge, which no divider within the power budget holds.
* input pair, large for matching
XB1 bd bf bs vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XB2 ba vcmr bs vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* loop break at the feedback gate, for the vcmobuf bench
VFB bf vcmo 0
* mirror, degenerated for matching
XB3 bd bd sd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB4 ba bd sa vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRS3 vdd sd vss sky130_fd_pr__res_high_po w=0.35 l=97
XRS4 vdd sa vss sky130_fd_pr__res_high_po w=0.35 l=97
* tail, a fifth of a leg
XB5 bs iref vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=4 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
* output stage, sourcing the vcmi divider's 8 uA
* XB6's Vsg at its current matches the mirror's with its drop, so that the
* pair's drains sit alike (no systematic offset).
XB6 vcmo ba vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=1 nf=3 ad=6.09 as=6.09 pd=42.58 ps=42.58
* Miller compensation, zero below the crossover
* Cc puts the crossover well under the first stage's own poles (the long
* pair's and the degenerated mirror's); any larger and vcmo slews too slowly
* after a supply ramp.
XRZ ba bz vss sky130_fd_pr__res_high_po w=0.35 l=75
XCC bz vcmo sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1

* reference decoupling
* Split it between the rails in the divider's ratio, so that each reference
* starts at its level as the supply ramps.
* vcmr: the buffer's input only
* XKR3 matches the pair's gate capacitance to the substrate.
XKR1 vcmr vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5
XKR2 vcmr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5
XKR3 vcmr vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* vcmo: the boost charge of each edge
XKO1 vcmo vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10
XKO2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10
* vcmi: the x plates' charge at each p1e
XKI1 vcmi vdd sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 m=3
XKI2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 m=10
.ends bias
