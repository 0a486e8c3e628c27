* ota: folded-cascode OTA, PMOS input

.subckt ota inp inn outp outn foldp foldn ctrl vbcm vbp vbpc vbnc vbn vdd vss
* Sizes are the geometric program's (make gp). Keep the finger counts of tail,
* sinks, loads and load cascodes whole multiples of their bias replicas'.

* tail, long L for a stiff source
XM0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=691.20 l=1.84 nf=144 ad=200.4 as=200.4 pd=1383 ps=1383

* input pair in weak inversion, bulk on source
XM1a foldn inp tail tail sky130_fd_pr__pfet_01v8 w=176.04 l=0.42 nf=36 ad=51.05 as=51.05 pd=352.7 ps=352.7
XM1b foldp inn tail tail sky130_fd_pr__pfet_01v8 w=176.04 l=0.42 nf=36 ad=51.05 as=51.05 pd=352.7 ps=352.7

* folding-node sinks, long L for gain
XM4a foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=88.92 l=4.00 nf=26 ad=25.79 as=25.79 pd=178.4 ps=178.4
XM4b foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=88.92 l=4.00 nf=26 ad=25.79 as=25.79 pd=178.4 ps=178.4

* NMOS cascodes
XM6a outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=99.75 l=0.72 nf=21 ad=28.93 as=28.93 pd=200.1 ps=200.1
XM6b outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=99.75 l=0.72 nf=21 ad=28.93 as=28.93 pd=200.1 ps=200.1

* PMOS cascodes, short L for the cascode pole
XM8a outp vbpc pcp vdd sky130_fd_pr__pfet_01v8 w=98.07 l=0.44 nf=21 ad=28.44 as=28.44 pd=196.7 ps=196.7
XM8b outn vbpc pcn vdd sky130_fd_pr__pfet_01v8 w=98.07 l=0.44 nf=21 ad=28.44 as=28.44 pd=196.7 ps=196.7

* load sources on vbcm
* Split each side between vbcm and ctrl, so that the CMFB drives only a share
* of the gate and the common-mode loop stays fast.
XM10a pcp vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=31.85 l=2.00 nf=7 ad=9.236 as=9.236 pd=64.28 ps=64.28
XM10b pcn vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=31.85 l=2.00 nf=7 ad=9.236 as=9.236 pd=64.28 ps=64.28

* load sources on ctrl
XM10ca pcp ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=63.70 l=2.00 nf=14 ad=18.47 as=18.47 pd=128 ps=128
XM10cb pcn ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=63.70 l=2.00 nf=14 ad=18.47 as=18.47 pd=128 ps=128
.ends ota
