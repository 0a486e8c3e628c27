* clkgen: non-overlapping, early-phase clock generator from sky130_fd_sc_hd cells
*
*   .subckt clkgen clk p1 p1b p1e p2 p2b vdd vss
*   clk high = track: p1, p1e high; clk low = hold: p2 high.
*
* Cells: the kit's own, at transistor level. Decks include this file, and
* signoff supplies the cells extracted from the kit's layout (a [[cell]] with
* parasitics = "c" each, signoff/clear-hold.toml), junctions and wiring in.
*
* Structure (the architecture, section Clock):
*   a = NOR(clk_b, p2d): the track phase, allowed only once p2 is down
*   b = NOR(clk,   p1d): the hold phase, allowed only once p1 is down
*   p1e driven from a directly: the early phase (sampling instant = p1e falling)
*   p1, p1b driven from a through the lead delay DL (p1e leads p1)
*   p1d = p1 through the gap delay DG: p2 rises DG + NOR + driver after p1 falls
*   p2d = p2 through DG2: p1e, p1 rise after p2 has fallen
* Complements: each true output passes one inverter more than its complement.
*
* Loads (benches/clkgen.sp):
*   p1:   ph pins of 4 bootsw wsw = 12 (MGU, MGK, MDP, MDN gates) and 4 CMFB
*         bootsw wsw = 1, ~40 fF, wiring ~20 fF: 100 fF with margin
*   p1b:  the same switches' phb pins (MBD, MGP gates): 60 fF
*   p2:   2 flip bootsw wsw = 12, 2 CMFB bootsw, 2 CMFB reference switches,
*         wiring: 100 fF
*   p2b:  60 fF
*   p1e:  the two vcmi NMOS gates (w = 4) + wiring: 40 fF
* Drivers: inv_4 on every output.
* Delays: dlygate4sd3_1 (L = 0.5 um devices in its middle stages) carries
* each delay: its delay spreads less over the corners than min-L gates, which
* the 1-3 ns and 0.5-1.5 ns windows need. A dlygate4sd1_1 (min L, about half
* an sd3) trims each chain to the middle of its window.
* No wiring estimate inside: the nets between cells are a few um long; the
* routed block's extraction brings them.

.subckt clkgen clk p1 p1b p1e p2 p2b vdd vss
* input: clk_b and clk_t, so that both NORs see a clean edge
* inv_1: the pin sees one small gate
XI0 clk vss vss vdd vdd ckb sky130_fd_sc_hd__inv_1
XI1 ckb vss vss vdd vdd ckt sky130_fd_sc_hd__inv_1
* the two phases
* nor2_1: each drives two or three small inputs
XNA ckb p2d vss vss vdd vdd a sky130_fd_sc_hd__nor2_1
XNB ckt p1d vss vss vdd vdd b sky130_fd_sc_hd__nor2_1
* early phase p1e
* inv_2 then inv_4: a fans out to p1e and the lead chain, inv_4 drives 40 fF
XEA a vss vss vdd vdd ea sky130_fd_sc_hd__inv_2
XEC ea vss vss vdd vdd p1e sky130_fd_sc_hd__inv_4
* lead delay DL: sd3 + sd1
XDL1 a vss vss vdd vdd l0 sky130_fd_sc_hd__dlygate4sd3_1
* sd1, not a second sd3: two sd3 put the lead near 1.5 ns at ss_hot
XDL2 l0 vss vss vdd vdd l1 sky130_fd_sc_hd__dlygate4sd1_1
* p1, p1b
* inv_4 on the 60-100 fF loads; inv_2 gives the true output its extra
* inversion and keeps the delay cell's load to two small inputs
XLA l1 vss vss vdd vdd la sky130_fd_sc_hd__inv_2
XLB l1 vss vss vdd vdd p1b sky130_fd_sc_hd__inv_4
XLC la vss vss vdd vdd p1 sky130_fd_sc_hd__inv_4
* gap delay DG: 2 x sd3 + sd1, p1 -> p1d
XDG1 p1 vss vss vdd vdd g1 sky130_fd_sc_hd__dlygate4sd3_1
XDG2 g1 vss vss vdd vdd g2 sky130_fd_sc_hd__dlygate4sd3_1
* sd1, not a third sd3: three sd3 left the gap near 3 ns at ss_cold
XDG3 g2 vss vss vdd vdd p1d sky130_fd_sc_hd__dlygate4sd1_1
* hold phase p2, p2b
XHA b vss vss vdd vdd hb sky130_fd_sc_hd__inv_2
XHB b vss vss vdd vdd p2b sky130_fd_sc_hd__inv_4
XHC hb vss vss vdd vdd p2 sky130_fd_sc_hd__inv_4
* track-edge non-overlap DG2: sd3 + sd1, p2 -> p2d
XDH1 p2 vss vss vdd vdd h1 sky130_fd_sc_hd__dlygate4sd3_1
* sd1 added: one sd3 alone left gap2 near 0.5 ns at ff_cold
XDH2 h1 vss vss vdd vdd p2d sky130_fd_sc_hd__dlygate4sd1_1
.ends clkgen
