* hold_loop: the macro held in hold with its loops open

* The clock runs nwarm periods and stops low; the loops are measured in that
* long hold, at the circuit's own operating point, by voltage tones injected at
* the break from tva and current tones from tia (clearhold.loopgain).
.include benches/common/macro.spice
.include benches/common/stimulus.spice

* inputs at the common mode
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}

XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 xp xn xop xon ctrl ctrlo
+ clear_hold_open
