* power: macro supply current at 5 MS/s, full-scale input

.param fs=5e6 fin={31/64*fs} ampl=0.3 tclkstop=1 tramp=0
.csparam vsup={vdd}
.include benches/common/macro.spice
.include benches/common/stimulus.spice
.options reltol=1e-4
.options klu

* differential input, 1.2 Vppd at 31/64 fs
Vsp sp 0 sin({vdd/2} {ampl} {fin})
Vsn sn 0 sin({vdd/2} {-ampl} {fin})

XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 clear_hold

.control
set num_threads=1
save i(vdd)
tran 0.2n 2.8u 0 0.5n

* average over 4 periods after 10 of start-up, iref included
meas tran idd avg i(vdd) from=2u to=2.8u
let idd_ua = -1e6 * idd
let power_mw = -1e3 * vsup * idd
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
.endc
.end
