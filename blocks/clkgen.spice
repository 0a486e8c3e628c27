* clkgen: non-overlapping clock generator with an early phase

* The delays are dlygate4sd3_1 cells, trimmed by a dlygate4sd1_1: their long
* middle stages spread less over the corners than minimum-length gates.

.subckt clkgen clk p1 p1b p1e p2 p2b vdd vss
* input buffers, one small gate on the pin
XI0 clk vss vss vdd vdd ckb sky130_fd_sc_hd__inv_1
XI1 ckb vss vss vdd vdd ckt sky130_fd_sc_hd__inv_1
* phase gates
XNA ckb p2d vss vss vdd vdd a sky130_fd_sc_hd__nor2_1
XNB ckt p1d vss vss vdd vdd b sky130_fd_sc_hd__nor2_1
* early phase
XEA a vss vss vdd vdd ea sky130_fd_sc_hd__inv_2
XEC ea vss vss vdd vdd p1e sky130_fd_sc_hd__inv_4
* lead delay
XDL1 a vss vss vdd vdd l0 sky130_fd_sc_hd__dlygate4sd3_1
XDL2 l0 vss vss vdd vdd l1 sky130_fd_sc_hd__dlygate4sd1_1
* track phase drivers, inv_4 on every output
XLA l1 vss vss vdd vdd la sky130_fd_sc_hd__inv_2
XLB l1 vss vss vdd vdd p1b sky130_fd_sc_hd__inv_4
XLC la vss vss vdd vdd p1 sky130_fd_sc_hd__inv_4
* hold-edge gap delay
XDG1 p1 vss vss vdd vdd g1 sky130_fd_sc_hd__dlygate4sd3_1
XDG2 g1 vss vss vdd vdd g2 sky130_fd_sc_hd__dlygate4sd3_1
XDG3 g2 vss vss vdd vdd p1d sky130_fd_sc_hd__dlygate4sd1_1
* hold phase drivers
XHA b vss vss vdd vdd hb sky130_fd_sc_hd__inv_2
XHB b vss vss vdd vdd p2b sky130_fd_sc_hd__inv_4
XHC hb vss vss vdd vdd p2 sky130_fd_sc_hd__inv_4
* track-edge gap delay
XDH1 p2 vss vss vdd vdd h1 sky130_fd_sc_hd__dlygate4sd3_1
XDH2 h1 vss vss vdd vdd p2d sky130_fd_sc_hd__dlygate4sd1_1
.ends clkgen
