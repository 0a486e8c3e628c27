* sampcap: the sampling (flip-around) capacitors, Cs = 1 pF per side.
*
*   .subckt sampcap ap an xp xn
*   ap, an  bottom plates (metal3), on the driven nodes a_p, a_n
*   xp, xn  top plates (capm, reached from metal4), on the OTA inputs x_p, x_n
*
* Each side is 4 units of cap_mim_m3_1 in parallel. Unit: w = l = 11.03 um;
* the kit's model gives C = 2 fF/um2 * (w + 0.15 um) * (l + 0.15 um)
* = 2 fF/um2 * 11.18 um * 11.18 um = 0.250 pF (tt; +11.5 % at the high
* corner, -11 % at the low one). Four units, not one 22 um plate: the two sides
* interleave in a common centroid and the mismatch of the unit pairs averages.
* The top plate carries the smaller parasitic, so it sits on x, where
* parasitic lowers the feedback factor; the bottom plate's larger parasitic
* to the substrate loads the driven node a (input switch, then OTA output).
*
* Intended arrangement (2 x 4 array, units P and N, one dummy ring around it
* tied to vss in the layout, not a device here):
*
*     P1  N1  N2  P2
*     N3  P3  P4  N4
*
* Both sides have their centroid at the array's centre; each row and each
* column holds two of each side (P and N alternate along the gradient in x,
* and mirror in y). Units are drawn as separate instances: copies made with
* m= would share one mismatch draw.

.subckt sampcap ap an xp xn
XCP1 xp ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN1 xn an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN2 xn an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCP2 xp ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN3 xn an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCP3 xp ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCP4 xp ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN4 xn an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends sampcap
