* clkgen: non-overlapping, early-phase clock generator from sky130_fd_sc_hd cells
* at transistor level (subcircuits copied verbatim from the kit's netlist into
* the generated sc_hd_cells.spice by clearhold/sc_cells.py).
*
*   .subckt clkgen clk p1 p1b p1e p1eb p2 p2b vdd vss
*   clk high = track: p1, p1e high; clk low = hold: p2 high.
*
* Structure (the architecture, section Clock):
*   a = NOR(clk_b, p2d): the track phase, allowed only once p2 is down
*   b = NOR(clk,   p1d): the hold phase, allowed only once p1 is down
*   p1e, p1eb driven from a directly: the early phase (sampling instant = p1e
*     falling).
*   p1, p1b driven from a through the lead delay DL (p1e leads p1).
*   p1d = p1 through the gap delay DG: p2 rises DG + NOR + driver after p1 falls.
*   p2d = p2 through DG2: p1e, p1 rise after p2 has fallen.
* Complements: each true output passes one inv_1 more than its complement,
* so true and complement are skewed by one inv_1 delay (tens of ps).
*
* Loads (the estimate that benches/clkgen.sp carries), per output:
*   p1:   2 input bootsw + 1 output-reset bootsw + 4 CMFB bootsw (ph pins:
*         MGU, MGK, MDP, MDN gates, ~7 fF for wsw = 10, ~4 fF for wsw = 1)
*         ~37 fF, wiring across the core ~40 fF: 100 fF with margin
*   p1b:  the same switches' phb pins (MBD, MGP gates, ~4 fF each): 60 fF
*   p2:   2 flip bootsw + 4 CMFB bootsw: ~30 fF + wiring: 100 fF
*   p2b:  60 fF
*   p1e:  the two vcmi NMOS gates (~5 fF each) + wiring: 40 fF
*   p1eb: spare complement (dummy or PMOS half), 40 fF
* Drivers: inv_4 on every output.
* Delays: the lead and gap delays are dlygate4sd3_1 (L = 0.5 um devices in its
* middle stages): their delay spreads less over the corners (x1.4 from ff_cold
* to ss_cold) than min-L gates (x2.2), which the 1-3 ns and 0.5-1.5 ns windows
* need. Lead: 2 x sd3. Gap: 3 x sd3 after p1. Track-edge non-overlap: 1 x sd3.
* Measured (benches/clkgen.sp):   delay  gap   lead  gap2  ns
*   tt                            3.24   1.80  0.93  0.91
*   ss_hot                        3.72   2.06  0.99  1.14
*   ss_cold                       3.77   2.14  0.85  1.28
*   ff_hot                        2.43   1.36  0.70  0.68
*   ff_cold                       2.25   1.25  0.61  0.64
*
* The kit's cell netlists carry no junction areas (ad, as, pd, ps absent:
* the devices have no drain or source junction capacitance). Each net between
* cells carries CJ below, an estimate of its driver's drain junctions
* (~0.9 fF/um2 area, ~0.1 fF/um sidewall, a few fF for an inv_4) plus local
* wiring (~1 fF); nets inside a cell have none, so the cells' own delays are
* somewhat short.

.subckt clkgen clk p1 p1b p1e p1eb p2 p2b vdd vss
* input: clk_b and clk_t, so that both NORs see a clean edge
XI0 clk vss vss vdd vdd ckb sky130_fd_sc_hd__inv_1
XI1 ckb vss vss vdd vdd ckt sky130_fd_sc_hd__inv_1
* the two phases
XNA ckb p2d vss vss vdd vdd a sky130_fd_sc_hd__nor2_1
XNB ckt p1d vss vss vdd vdd b sky130_fd_sc_hd__nor2_1
* early phase p1e, p1eb
XEA a vss vss vdd vdd ea sky130_fd_sc_hd__inv_2
XEB a vss vss vdd vdd p1eb sky130_fd_sc_hd__inv_4
XEC ea vss vss vdd vdd p1e sky130_fd_sc_hd__inv_4
* lead delay DL, then p1, p1b
XDL1 a vss vss vdd vdd l0 sky130_fd_sc_hd__dlygate4sd3_1
XDL2 l0 vss vss vdd vdd l1 sky130_fd_sc_hd__dlygate4sd3_1
XLA l1 vss vss vdd vdd la sky130_fd_sc_hd__inv_2
XLB l1 vss vss vdd vdd p1b sky130_fd_sc_hd__inv_4
XLC la vss vss vdd vdd p1 sky130_fd_sc_hd__inv_4
* gap delay DG: p1 -> p1d
XDG1 p1 vss vss vdd vdd g1 sky130_fd_sc_hd__dlygate4sd3_1
XDG2 g1 vss vss vdd vdd g2 sky130_fd_sc_hd__dlygate4sd3_1
XDG3 g2 vss vss vdd vdd p1d sky130_fd_sc_hd__dlygate4sd3_1
* hold phase p2, p2b
XHA b vss vss vdd vdd hb sky130_fd_sc_hd__inv_2
XHB b vss vss vdd vdd p2b sky130_fd_sc_hd__inv_4
XHC hb vss vss vdd vdd p2 sky130_fd_sc_hd__inv_4
* non-overlap at the track edge DG2: p2 -> p2d
XDH1 p2 vss vss vdd vdd p2d sky130_fd_sc_hd__dlygate4sd3_1
* junction and local wiring estimate on the nets between cells
CJ1 ckb vss 1.5f
CJ2 ckt vss 1.5f
CJ3 a vss 1.5f
CJ4 b vss 1.5f
CJ5 ea vss 1.5f
CJ6 l1 vss 1.5f
CJ7 la vss 1.5f
CJ8 hb vss 1.5f
CJ9 g1 vss 1.5f
CJ10 p1d vss 1.5f
CJ11 p2d vss 1.5f
CJ18 l0 vss 1.5f
CJ19 g2 vss 1.5f
CJ12 p1 vss 4f
CJ13 p1b vss 4f
CJ14 p1e vss 4f
CJ15 p1eb vss 4f
CJ16 p2 vss 4f
CJ17 p2b vss 4f
.ends clkgen
