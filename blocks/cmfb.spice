* cmfb: double-sampled switched-capacitor CMFB

.subckt cmfb outp outn ctrl vcmo vbcm p1 p1b p2 p2b vdd vss

* fixed capacitors, top plate on ctrl
XCCP ctrl outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN ctrl outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* refresh capacitors, top plate on the ctrl side: set a on outputs in hold,
* set b in track
XCRP rcp rop sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCRN rcn ron sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCRPB rcpb ropb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCRNB rcnb ronb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Bootstrap the switches on the output and vcmo sides, which sit mid-rail. The
* vbcm and ctrl sides stay low enough for plain NMOS. A booster there would
* draw its charge from vbcm, whose shift appears one for one in the common mode.
* The output-side switches are wsw = 10, because at wsw = 1 the layout's wiring on
* the boosted nodes took a third of the boost. Their gates then lost threshold at
* the top of the swing at ss_cold, the refresh plates lagged the outputs by tens
* of ns, and the common mode was read wrong for most of the hold.

* set a: refresh in track
XS1P vcmo rop p1 p1b vdd vss bootsw wsw=1
XS1N vcmo ron p1 p1b vdd vss bootsw wsw=1
XS2P vbcm p1 rcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N vbcm p1 rcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set a: on the outputs in hold
XS3P outp rop p2 p2b vdd vss bootsw wsw=10
XS3N outn ron p2 p2b vdd vss bootsw wsw=10
XS4P ctrl p2 rcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4N ctrl p2 rcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set b: refresh in hold
XS5P vcmo ropb p2 p2b vdd vss bootsw wsw=1
XS5N vcmo ronb p2 p2b vdd vss bootsw wsw=1
XS6P vbcm p2 rcpb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6N vbcm p2 rcnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set b: on the outputs in track
XS7P outp ropb p1 p1b vdd vss bootsw wsw=10
XS7N outn ronb p1 p1b vdd vss bootsw wsw=10
XS8P ctrl p1 rcpb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8N ctrl p1 rcnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmfb
