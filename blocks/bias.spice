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

* reference divider, 50 equal units: vcmo = 25/50 vdd, vcmi = 11/50 vdd
XRT01 vdd rt1 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT02 rt1 rt2 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT03 rt2 rt3 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT04 rt3 rt4 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT05 rt4 rt5 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT06 rt5 rt6 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT07 rt6 rt7 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT08 rt7 rt8 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT09 rt8 rt9 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT10 rt9 rt10 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT11 rt10 rt11 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT12 rt11 rt12 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT13 rt12 rt13 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT14 rt13 rt14 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT15 rt14 rt15 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT16 rt15 rt16 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT17 rt16 rt17 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT18 rt17 rt18 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT19 rt18 rt19 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT20 rt19 rt20 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT21 rt20 rt21 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT22 rt21 rt22 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT23 rt22 rt23 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT24 rt23 rt24 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRT25 rt24 vcmo vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM01 vcmo rm1 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM02 rm1 rm2 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM03 rm2 rm3 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM04 rm3 rm4 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM05 rm4 rm5 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM06 rm5 rm6 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM07 rm6 rm7 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM08 rm7 rm8 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM09 rm8 rm9 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM10 rm9 rm10 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM11 rm10 rm11 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM12 rm11 rm12 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM13 rm12 rm13 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRM14 rm13 vcmi vss sky130_fd_pr__res_high_po w=1 l=4.33
XRB01 vcmi rb1 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRB02 rb1 rb2 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRB03 rb2 rb3 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRB04 rb3 rb4 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRB05 rb4 rb5 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRB06 rb5 rb6 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRB07 rb6 rb7 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRB08 rb7 rb8 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRB09 rb8 rb9 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRB10 rb9 rb10 vss sky130_fd_pr__res_high_po w=1 l=4.33
XRB11 rb10 vss vss sky130_fd_pr__res_high_po w=1 l=4.33

* reference decoupling
* Split it between the rails in the divider's ratio, so that each reference
* starts at its level as the supply ramps.
XKO1 vcmo vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5
XKO2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5
XKI1 vcmi vdd sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 m=6
XKI2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 m=19
.ends bias
