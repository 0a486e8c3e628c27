* wireloads: estimated wiring capacitance of the nets between the macro's cells,
* for as long as they are not drawn. Estimates at ~0.1 fF/um of metal (metal1-
* metal3 over field, fringe included) on a floor plan of ~150 um x 120 um:
* clock generator on the left, bias and DAC below the core.
.subckt wireloads p1 p1b p1e p2 p2b vbp vbpc vbnc vbn vbd vbcm vcmo vcmi
+ foldp foldn outp outn vss
* clock nets from clkgen to the switches: ~200 um each (metal2 trunk, branches)
CWP1 p1 vss 20f
CWP1B p1b vss 20f
CWP1E p1e vss 12f
CWP2 p2 vss 20f
CWP2B p2b vss 20f
* bias nets from bias to the OTA and CMFB: ~150 um each
CWVBP vbp vss 15f
CWVBPC vbpc vss 15f
CWVBNC vbnc vss 15f
CWVBN vbn vss 15f
CWVBCM vbcm vss 15f
CWVBD vbd vss 10f
* reference nets to the vcmi switches and CMFB: ~150 um
CWVCMO vcmo vss 15f
CWVCMI vcmi vss 15f
* folding nodes from the OTA to the DAC: ~40 um (the DAC sits under the OTA)
CWFP foldp vss 5f
CWFN foldn vss 5f
* outputs from the core to the macro's pins: ~60 um
CWOP outp vss 8f
CWON outn vss 8f
.ends wireloads
