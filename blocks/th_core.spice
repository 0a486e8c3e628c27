* th_core: the drawn core of clear-hold

.subckt th_core vinp vinn outp outn xp xn xop xon ctrl ctrlo foldp foldn
+ p1 p1b p1e p2 p2b vcmi vcmo vbcm vbp vbpc vbnc vbn vdd vss

* input switches
XSIP vinp ap p1 p1b vdd vss bootsw wsw=12
XSIN vinn an p1 p1b vdd vss bootsw wsw=12

* flip switches
XSFP outp ap p2 p2b vdd vss bootsw wsw=12
XSFN outn an p2 p2b vdd vss bootsw wsw=12

* output reset, shorting the outputs in track while the CMFB holds their level
XSR outp outn p1 p1b vdd vss bootsw wsw=12

* sampling capacitors, top plates on x
XCS ap an xp xn sampcap

* top plates to vcmi until the sampling instant, p1e falling
XMCMP xp p1e vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCMN xn p1e vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA, reached from x and ctrl through the loop-break ports xop, xon and ctrlo
XOTA xon xop outp outn foldp foldn ctrlo vbcm vbp vbpc vbnc vbn vdd vss ota

* common-mode feedback
XCMFB outp outn ctrl vcmo vbcm p1 p1b p2 p2b vdd vss cmfb
.ends th_core
