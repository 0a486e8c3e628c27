* settling: hold-phase settling after a full-scale step

* Stop the clock in the hold of period 12 (edge at the pin at 2.5005 us), so
* that the final value can be read 480 ns after the edge.
.param tclkstop=2.55u tramp=0
.include benches/common/macro.spice
.include benches/common/stimulus.spice
.options reltol=1e-4
.options klu

* full-scale step at 2.42 us, in the track phase of period 12
Vsp sp 0 pwl(0 {vdd/2-0.3} 2.42u {vdd/2-0.3} 2.421u {vdd/2+0.3})
Vsn sn 0 pwl(0 {vdd/2+0.3} 2.42u {vdd/2+0.3} 2.421u {vdd/2-0.3})

XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 clear_hold

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xmac.vcmo)
tran 0.1n 3u 0 0.2n

* read 40 ns, 80 ns and 480 ns after the hold edge
meas tran p80 find v(outp) at=2.5805u
meas tran n80 find v(outn) at=2.5805u
meas tran pfin find v(outp) at=2.9805u
meas tran nfin find v(outn) at=2.9805u
meas tran p40 find v(outp) at=2.5405u
meas tran n40 find v(outn) at=2.5405u
meas tran vcmo80 find v(xdut.xmac.vcmo) at=2.5805u
meas tran vcmofin find v(xdut.xmac.vcmo) at=2.9805u


* differential error at 40 and 80 ns, common mode against vcmo
let vfin = pfin - nfin
let vcm80 = (p80 + n80)/2
let error_mv = 1e3 * abs(p80 - n80 - vfin)
let error40_mv = 1e3 * abs(p40 - n40 - vfin)
let cm_offset_mv = 1e3 * (vcm80 - vcmo80)
let cm_final_mv = 1e3 * ((pfin + nfin)/2 - vcmofin)
let cm_error_mv = abs(cm_offset_mv)
echo "final_v = $&vfin"
echo "vcm80_v = $&vcm80"
echo "cm_offset_mv = $&cm_offset_mv"
echo "cm_final_mv = $&cm_final_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "error_mv = $&error_mv"
echo "error40_mv = $&error40_mv"
.endc
.end
