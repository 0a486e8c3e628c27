* model noise: the OTA closed in its hold configuration

* The OTA is biased by the bias block and closed around capacitors of the
* fitted Cs (fitted.spice, written by the fit) into the 2 pF loads. Noiseless
* 1 GOhm servos hold x about vcmi and null the differential output at DC, and
* an ideal common-mode loop on ctrl holds the outputs at vcmo, so that .op is
* defined. The differential output noise is integrated from 1 kHz, below the
* rate of a 1024-point record, to 10 GHz. The CMFB's capacitors are left out
* of the loads, so the loop's bandwidth and the noise read high. The input
* device's gate capacitance is printed for the feedback factor.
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
