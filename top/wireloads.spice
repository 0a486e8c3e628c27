* wireloads: estimated wiring between the macro's cells

.subckt wireloads p1 p1b p1e p2 p2b vbp vbpc vbnc vbn vbd vbcm vcmo vcmi
+ foldp foldn outp outn vss
* Estimate 0.1 fF per um of metal1 to metal3 over field, on a floor plan of
* 150 um x 120 um with the clock generator on the left and bias and DAC below
* the core. The nets are not drawn yet.

* clock nets to the switches, 200 um each
CWP1 p1 vss 20f
CWP1B p1b vss 20f
CWP1E p1e vss 12f
CWP2 p2 vss 20f
CWP2B p2b vss 20f

* bias nets to the OTA and CMFB, 150 um each
CWVBP vbp vss 15f
CWVBPC vbpc vss 15f
CWVBNC vbnc vss 15f
CWVBN vbn vss 15f
CWVBCM vbcm vss 15f
CWVBD vbd vss 10f

* reference nets to the vcmi switches and CMFB, 150 um
CWVCMO vcmo vss 15f
CWVCMI vcmi vss 15f

* folding nodes to the DAC under the OTA, 40 um
CWFP foldp vss 5f
CWFN foldn vss 5f

* outputs to the macro's pins, 60 um
CWOP outp vss 8f
CWON outn vss 8f
.ends wireloads
