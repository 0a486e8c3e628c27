* settling: differential hold-phase settling of the whole macro after a
* full-scale input step (-0.6 V to +0.6 V differential, through 50 ohm).
* The step comes at 820 ns, in the track phase of period 4; that period's hold
* edge at the pin (clk falling, 50 %) is at 900.5 ns and its hold is stretched
* to 500 ns, so the final value is read at 1380.5 ns.
*   error_mv = |Vout(hold edge + 80 ns) - Vout(final)|, differential, mV
.include top/wireloads.spice
.include top/clear_hold.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vclk clk 0 pwl(0 0 1n {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 300n {vdd} 301n 0
+ 400n 0 401n {vdd} 500n {vdd} 501n 0 600n 0 601n {vdd} 700n {vdd} 701n 0
+ 800n 0 801n {vdd} 900n {vdd} 901n 0 1400n 0)
Vsp sp 0 pwl(0 {vdd/2-0.3} 820n {vdd/2-0.3} 821n {vdd/2+0.3})
Vsn sn 0 pwl(0 {vdd/2+0.3} 820n {vdd/2+0.3} 821n {vdd/2-0.3})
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
save v(outp) v(outn)
tran 0.1n 1400n 0 0.2n
meas tran p80 find v(outp) at=980.5n
meas tran n80 find v(outn) at=980.5n
meas tran pfin find v(outp) at=1380.5n
meas tran nfin find v(outn) at=1380.5n
meas tran p40 find v(outp) at=940.5n
meas tran n40 find v(outn) at=940.5n
let vfin = pfin - nfin
let error_mv = 1e3 * abs(p80 - n80 - vfin)
let error40_mv = 1e3 * abs(p40 - n40 - vfin)
echo "final_v = $&vfin"
echo "error_mv = $&error_mv"
echo "error40_mv = $&error40_mv"
.endc
.end
