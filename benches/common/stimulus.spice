* stimulus: supply, reference, clock and trim pins

* supply, ramped over tramp when tramp > 0, and the reference current
Vdd vdd 0 pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1p)} {vdd})
Iref vdd iref 10u

* clock at 5 MS/s through 50 ohm, high in track, stopping low at tclkstop
* Each deck must set tclkstop and tramp before it includes this file.
Vclkp clkp 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
Bclk clksrc 0 v = time < tclkstop ? v(clkp) : 0
Rclk clksrc clk 50

* trim pins static at code 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* input sources sp, sn (set by each bench) through 50 ohm
Rsp sp vinp 50
Rsn sn vinn 50

* next stage, 2 pF a side
CLP outp 0 2p
CLN outn 0 2p
