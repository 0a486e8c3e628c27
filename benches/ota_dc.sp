* ota_dc: OTA open-loop gain at the output common mode

.param vod_target=0

* supplies, the OTA alone on vdd_ota
Vdd vdd_ota 0 {vdd}
Vddb vddb 0 {vdd}
Iref vddb iref 10u
XBIAS iref vbp vbpc vbnc vbn vbd vbcm vcmo vcmi vddb 0 bias

* ideal common-mode loop: ctrl = vbcm + (output CM - vcmo), inside the rails
Bcm ctrl 0 V = min(max(v(vbcm) + ((v(outp)+v(outn))/2 - v(vcmo)), 0), v(vddb))

* differential servo about vcmi, closed at DC only
Bfbp fbp 0 V = v(vcmi) - 0.5*(v(outp)-v(outn)-vod_target)
Bfbn fbn 0 V = v(vcmi) + 0.5*(v(outp)-v(outn)-vod_target)
Lfbp inp fbp 1G
Lfbn inn fbn 1G

* AC drive through 1 F
Cacp inp acp 1
Cacn inn acn 1
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180

* OTA and its hold-phase load
XOTA inp inn outp outn foldp foldn ctrl vbcm vbp vbpc vbnc vbn vdd_ota 0 ota
CLp outp 0 2.55p
CLn outn 0 2.55p

.control
set num_threads=1

* operating point
op
let op_outp = v(outp)
let op_outn = v(outn)
let op_foldp = v(foldp)
let op_foldn = v(foldn)
let input_offset_mv = 1000*(v(inp) - v(inn))
echo "input_offset_mv = $&input_offset_mv"
print v(outp) v(outn) v(ctrl) v(vbcm) v(vcmo) v(vcmi) v(foldp) v(foldn) v(vbp) v(vbpc) v(vbnc) v(vbn) v(xota.tail) v(xota.pcp)

* saturation margin Vds - Vdsat of every device, mV
let sat_xm0 = 1000*(abs(@m.xota.xm0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm0.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_xm1a = 1000*(abs(@m.xota.xm1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm1a.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_xm1b = 1000*(abs(@m.xota.xm1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm1b.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_xm4a = 1000*(abs(@m.xota.xm4a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm4a.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_xm4b = 1000*(abs(@m.xota.xm4b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm4b.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_xm6a = 1000*(abs(@m.xota.xm6a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm6a.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_xm6b = 1000*(abs(@m.xota.xm6b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm6b.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_xm8a = 1000*(abs(@m.xota.xm8a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm8a.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_xm8b = 1000*(abs(@m.xota.xm8b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm8b.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_xm10a = 1000*(abs(@m.xota.xm10a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm10a.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_xm10b = 1000*(abs(@m.xota.xm10b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm10b.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_xm10ca = 1000*(abs(@m.xota.xm10ca.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm10ca.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_xm10cb = 1000*(abs(@m.xota.xm10cb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm10cb.msky130_fd_pr__pfet_01v8[vdsat]))
let sat = vector(13)
compose sat values $&sat_xm0 $&sat_xm1a $&sat_xm1b $&sat_xm4a $&sat_xm4b $&sat_xm6a $&sat_xm6b $&sat_xm8a $&sat_xm8b $&sat_xm10a $&sat_xm10b $&sat_xm10ca $&sat_xm10cb
let sat_min_mv = vecmin(sat)
let tail_margin_mv = sat_xm0
echo "sat_mv: xm0 xm1a xm1b xm4a xm4b xm6a xm6b xm8a xm8b xm10a xm10b xm10ca xm10cb"
print sat
echo "tail_margin_mv = $&tail_margin_mv"
echo "sat_min_mv = $&sat_min_mv"

* Check the operating point against a transient with the servo made fast, and
* report no gain if they differ by more than 5 mV.
alter lfbp = 1e-9
alter lfbn = 1e-9
alter cacp = 1e-15
alter cacn = 1e-15
tran 0.2n 200n
let np = length(v(outp)) - 1
compose errs values abs(v(outp)[np] - op1.op_outp) abs(v(outn)[np] - op1.op_outn) abs(v(foldp)[np] - op1.op_foldp) abs(v(foldn)[np] - op1.op_foldn)
let op_error_mv = 1000*vecmax(errs)
meas tran idd_avg avg i(vdd) from=100n to=200n
let idd_ua = -1e6*idd_avg
echo "op_error_mv = $&op_error_mv"
echo "idd_ua = $&idd_ua"
if op_error_mv > 5
  echo "error: the operating point differs from the transient by more than 5 mV; gain not reported"
  quit 1
end

* open-loop AC
alter lfbp = 1e9
alter lfbn = 1e9
alter cacp = 1
alter cacn = 1
ac dec 20 1 10G
let vod = v(outp) - v(outn)
let gdb = db(vod)
let gph = 180/pi*cph(vod)
meas ac gain_at_10hz find gdb at=10
meas ac ugf_hz when gdb=0
meas ac ph_ugf find gph at=ugf_hz
let gain_db = gain_at_10hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + ph_ugf
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
