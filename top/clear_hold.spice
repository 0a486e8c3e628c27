* clear_hold: the macro above its cells

* macro with the hold loops open at the OTA inputs and at ctrl
.subckt clear_hold_open vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd vss
+ xp xn xop xon ctrl ctrlo
XCLK clk p1 p1b p1e p2 p2b vdd vss clkgen
XBIAS iref vbp vbpc vbnc vbn vbd vbcm vcmo vcmi vdd vss bias
XCORE vinp vinn outp outn xp xn xop xon ctrl ctrlo foldp foldn p1 p1b p1e p2 p2b
+ vcmi vcmo vbcm vbp vbpc vbnc vbn vdd vss th_core
XDAC foldp foldn t4 t3 t2 t1 t0 vbd vdd vss trimdac
XWIRE p1 p1b p1e p2 p2b vbp vbpc vbnc vbn vbd vbcm vcmo vcmi foldp foldn
+ outp outn vss wireloads
.ends clear_hold_open

* the macro as used: each loop break joined
.subckt clear_hold vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd vss
XMAC vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd vss xp xn xp xn ctrl ctrl
+ clear_hold_open
.ends clear_hold
