* sampcap: sampling capacitors, 1 pF a side

.subckt sampcap ap an xp xn
* Each unit is its own instance, because copies made with m= would share one
* mismatch draw. The top plates, with the smaller parasitic, sit on x, where
* parasitic lowers the feedback factor.

* common centroid: P1 N1 N2 P2 over N3 P3 P4 N4
XCP1 xp ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN1 xn an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN2 xn an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCP2 xp ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN3 xn an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCP3 xp ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCP4 xp ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN4 xn an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends sampcap
