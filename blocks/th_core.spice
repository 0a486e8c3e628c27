* th_core: the core of clear-hold, one side shown in the architecture's signal path.
*
*   track (p1 = 1): bootsw XSIP/XSIN put the inputs on the bottom plates a;
*     the top plates x sit on vcmi through MCMP/MCMN (gate p1e); XSR shorts the
*     outputs; the OTA runs with its CMFB.
*   sampling instant: p1e falls (bottom-plate sampling: the charge that MCMP/N
*     inject does not depend on the signal); p1 falls 0.5-1.5 ns later.
*   hold (p2 = 1): XSFP/XSFN flip a onto the outputs; x is the OTA's inverting
*     input: V(outp) - V(outn) = V(vinp) - V(vinn) at the sampling instant
*     + OTA offset/beta - gain error 1/(A beta).
*
* Test points (design for test, no effect in use): VTPP/VTPN are 0 V sources in
* series with the OTA inputs and VTPC a 0 V source in series with ctrl at the
* OTA. The loop and cmloop benches inject their AC probe through them (Tian's
* method) and reach the nodes xp/xn/xop/xon/ctrl/ctrlo by their hierarchical names.
*
* Every mid-rail switch is a constant-Vgs bootstrapped switch (the design
* review's R3): the input, flip and output-reset switches here, and those of
* the CMFB. The vcmi switches are plain NMOS: their channel sits at
* vcmi = 0.28 vdd = 0.45 V at ss_cold, 1.62 V, where an nfet_01v8 with its
* source at 0.45 V has ~0.5 V of overdrive with its gate at vdd (>= 0.3 V).
.subckt th_core vinp vinn outp outn foldp foldn p1 p1b p1e p1eb p2 p2b vcmi vcmo vbcm
+ vbp vbpc vbnc vbn vdd vss
* input switches: Ron ~ 70 ohm at tt in series with the 50 ohm source and Cs = 1 pF:
* tau ~ 0.15 ns against ~95 ns of tracking; constant Vgs keeps Ron flat with vin.
XSIP vinp ap p1 p1b vdd vss bootsw wsw=12
XSIN vinn an p1 p1b vdd vss bootsw wsw=12
* flip switches: inside the hold loop; driven side is the OTA output. Ron ~ 100 ohm
* puts its pole with Cs far above the ~25 MHz crossover.
XSFP outp ap p2 p2b vdd vss bootsw wsw=12
XSFN outn an p2 p2b vdd vss bootsw wsw=12
* output reset: shorts the outputs in track so that each hold starts from zero.
XSR outp outn p1 p1b vdd vss bootsw wsw=6
* sampling capacitors: bottom plates on a (driven), top plates on x (OTA input).
XCS ap an xp xn sampcap
* vcmi switches: W = 4 um, L = 0.15 um: ~300 ohm at ss_cold; small, so that
* its charge injection (common mode at p1e falling) stays a few mV.
XMCMP xp p1e vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCMN xn p1e vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* test points (0 V) at the OTA inputs and ctrl
VTPP xp xop 0
VTPN xn xon 0
VTPC ctrl ctrlo 0
* OTA: x_p drives the inverting input inn, x_n the non-inverting input inp.
XOTA xon xop outp outn foldp foldn ctrlo vbcm vbp vbpc vbnc vbn vdd vss ota
* CMFB: holds the output common mode at vcmo through ctrl (gate of the OTA loads).
XCMFB outp outn ctrl vcmo vbcm p1 p1b p2 p2b vdd vss cmfb
* wiring estimate of the x nets (top plates to the OTA gates, ~60 um of metal2
* each, design review R8): goes when th_core is drawn, its extraction replaces it.
CWXP xp vss 12f
CWXN xn vss 12f
* wiring estimate of the a nets (bottom plates to three switches each)
CWAP ap vss 15f
CWAN an vss 15f
.ends th_core
