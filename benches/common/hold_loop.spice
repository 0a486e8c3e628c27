* hold_loop: the macro in a long hold, loops open

* clock stopped low after nwarm periods; each deck injects tones at its break
.include benches/common/macro.spice
.include benches/common/stimulus.spice

* inputs at the common mode
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}

XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 xp xn xop xon ctrl ctrlo
+ clear_hold_open
