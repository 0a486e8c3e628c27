* clear_hold: the whole macro above its listed cells (th_core, trimdac, bias,
* clkgen), with the estimated wiring of the nets between them. Benches include
* this file and top/wireloads.spice; signoff supplies the cells' subcircuits.
*
*   ports: vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd vss
*   clk high = track; iref = 10 uA flowing into the pin; t4..t0 static trim pins
*   (sign-magnitude: t4 steers, t3..t0 binary; code 0 and 16 = no correction).
.subckt clear_hold vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd vss
XCLK clk p1 p1b p1e p1eb p2 p2b vdd vss clkgen
XBIAS iref vbp vbpc vbnc vbn vbd vbcm vcmo vcmi vdd vss bias
XCORE vinp vinn outp outn foldp foldn p1 p1b p1e p1eb p2 p2b vcmi vcmo vbcm
+ vbp vbpc vbnc vbn vdd vss th_core
XDAC foldp foldn t4 t3 t2 t1 t0 vbd vdd vss trimdac
XWIRE p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vbd vbcm vcmo vcmi foldp foldn
+ outp outn vss wireloads
.ends clear_hold
