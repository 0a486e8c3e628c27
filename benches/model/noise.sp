* model noise: the OTA closed in its hold configuration

* .noise needs an operating point, which the core's bootstrapped switches do
* not have, so the OTA alone is closed in the hold configuration, with 1 GOhm
* servos and an ideal common-mode loop. The CMFB's capacitors are left out of
* the load, so the noise reads high.

.include fitted.spice
.options sparse

Vdd vdd 0 {vdd}
Iref vdd iref 10u
XBIAS iref vbp vbpc vbnc vbn vbd vbcm vcmo vcmi vdd 0 bias

* ideal common-mode loop: ctrl = vbcm + (output CM - vcmo), inside the rails
Bcm ctrl 0 V = min(max(v(vbcm) + ((v(outp)+v(outn))/2 - v(vcmo)), 0), v(vdd))

* hold configuration: x_p on the inverting input, Cs from each output
XOTA xn xpo outp outn foldp foldn ctrl vbcm vbp vbpc vbnc vbn vdd 0 ota
Vprobe xpo xp dc 0 ac 1
CFP outp xp {cs}
CFN outn xn {cs}
CLP outp 0 2p
CLN outn 0 2p

* DC servo about vcmi
Bsvp svp 0 V = v(vcmi) + 0.5*(v(outp)-v(outn))
Bsvn svn 0 V = v(vcmi) - 0.5*(v(outp)-v(outn))
RSVP xp svp 1G noisy=0
RSVN xn svn 1G noisy=0

.control
set num_threads=1
op
let vod_op_mv = 1000*(v(outp) - v(outn))
let vcm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcmo))
let x_error_mv = 1000*(v(xp) - v(vcmi))
echo "vod_op_mv = $&vod_op_mv"
echo "vcm_error_mv = $&vcm_error_mv"
echo "x_error_mv = $&x_error_mv"
let ota_cin_f = @m.xota.xm1a.msky130_fd_pr__pfet_01v8[cgg]
echo "ota_cin_f = $&ota_cin_f"
noise v(outp,outn) vprobe dec 20 1k 10G
setplot noise2
let ota_noise_v = onoise_total
echo "ota_noise_v = $&ota_noise_v"
.endc
.end
