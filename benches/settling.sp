* settling: differential hold-phase settling of the whole macro after a
* full-scale input step (-0.6 V to +0.6 V differential, through 50 ohm).
* The clock runs 12 periods from the operating point (the common mode and the
* references reach their steady state in ~10), then the step comes at 2.42 us,
* in the track phase of period 12; that period's hold edge at the pin (clk
* falling, 50 %) is at 2.5005 us, and its hold is stretched to 500 ns, so the
* final value is read at 2.9805 us (480 ns after the edge).
*   error_mv = |Vout(hold edge + 80 ns) - Vout(final)|, differential, mV
.include top/wireloads.spice
.include top/clear_hold.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
* clkp runs at 5 MHz; clk follows it until 2.55 us (clkp already low from
* 2.501 us) and stays low after: the stretched hold
Vclkp clkp 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
Bclk clk 0 v = time < 2.55e-6 ? v(clkp) : 0
Vsp sp 0 pwl(0 {vdd/2-0.3} 2.42u {vdd/2-0.3} 2.421u {vdd/2+0.3})
Vsn sn 0 pwl(0 {vdd/2+0.3} 2.42u {vdd/2+0.3} 2.421u {vdd/2-0.3})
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
tran 0.1n 3u 0 0.2n
meas tran p80 find v(outp) at=2.5805u
meas tran n80 find v(outn) at=2.5805u
meas tran pfin find v(outp) at=2.9805u
meas tran nfin find v(outn) at=2.9805u
meas tran p40 find v(outp) at=2.5405u
meas tran n40 find v(outn) at=2.5405u
let vfin = pfin - nfin
let vcm80 = (p80 + n80)/2
let error_mv = 1e3 * abs(p80 - n80 - vfin)
let error40_mv = 1e3 * abs(p40 - n40 - vfin)
echo "final_v = $&vfin"
echo "vcm80_v = $&vcm80"
echo "error_mv = $&error_mv"
echo "error40_mv = $&error40_mv"
.endc
.end
