* power: supply and reference current of the whole macro at 5 MS/s with the
* full-scale input (1.2 Vppd at 31/64 fs through 50 ohm), averaged over whole
* clock periods after the start-up: power_mw = vdd * (I(vdd) + iref).
.include top/wireloads.spice
.include top/clear_hold.spice
.param fs=5e6 fin={31/64*fs} ampl=0.3
.csparam vsup={vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vclk clk 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
Vsp sp 0 sin({vdd/2} {ampl} {fin})
Vsn sn 0 sin({vdd/2} {-ampl} {fin})
Rsp sp vinp 50
Rsn sn vinn 50
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 clear_hold
CLP outp 0 2p
CLN outn 0 2p
.control
set num_threads=1
save i(vdd)
* 10 periods of start-up, then 4 whole periods averaged
tran 0.2n 2.8u 0 0.5n
meas tran idd avg i(vdd) from=2u to=2.8u
let idd_ua = -1e6 * idd
let power_mw = 1e3 * vsup * (-idd + 10e-6)
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
.endc
.end
