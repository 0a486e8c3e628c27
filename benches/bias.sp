* bias: output voltages, supply current, start-up from a supply ramp and the
* switched-capacitor kick on vcmi and vcmo (cells bias, ota)
*
* The bias block drives the OTA (inputs on vcmi, 2 pF per output, an ideal
* behavioural common-mode loop on ctrl referred to vbcm) so that the folding-node
* level and the load sources' Vsd are read on the OTA itself. The supply ramps
* 0 -> vdd in 1 us with every node starting at 0; the 10 uA reference is on from
* t = 0. Idle figures are averages over 5.0..5.9 us. From 6 us, twenty 5 MHz periods
* of the core's reference loads: per side a 1 pF x plate returned to vcmi through
* an NMOS switch (w=2 l=0.15, gate p1e), its other plate stepping 0.6 V per
* sample (near-Nyquist full scale: the sides step opposite, the n side 2 % smaller
* and 0.2 ns late), and a 0.25 pF CMFB capacitor per side charged to (vcmo, vbcm)
* in track and moved to (output, ctrl = vbcm + 50 mV) in hold. The kick figure is
* the reference's error at each sampling instant (p1e falling) against its idle
* value, worst of the last five periods (the first fifteen let the loads' first
* connection settle).
.param tr = 1u
Vdd vdd 0 pwl(0 0 {tr} {vdd})
Vdda vdda 0 pwl(0 0 {tr} {vdd})
Iref vdd iref 10u
Xb iref vbp vbpc vbnc vbn vbd vbcm vcmo vcmi vdd 0 bias
* OTA on the bias outputs, separate supply so that the bias current stands alone
Xo vcmi vcmi outp outn foldp foldn ctrl vbcm vbp vbpc vbnc vbn vdda 0 ota
Co1 outp 0 2p
Co2 outn 0 2p
* Ideal common-mode loop, proportional + integral: Kp = 0.3 puts the CM loop's
* crossover near 20 MHz (gm10 / 2 pF x 0.3; a gain of 20 oscillated with this
* OTA), the integrator (1 uS into 1 pF) removes the DC error; clamped to the rails
* (unclamped, ctrl left them during the supply ramp and the step size collapsed).
Bcm ctrl 0 V = max(0, min(v(vdda), v(vbcm) + 0.3 * (0.5 * (v(outp) + v(outn)) - v(vcmo)) + v(vint)))
Gint 0 vint cur = '1e-6 * (0.5 * (v(outp) + v(outn)) - v(vcmo))'
Cint vint 0 1p
Rint vint 0 1e12
* Trim DAC gate load on vbd: its 15 unit sinks and 2 replicas (w=12 l=12, 144 um2
* each, ~1 pF of gate apiece); the bias block's own 10-unit replica is inside it
Cvbd vbd 0 17p
*
* ---- kick loads (from 6 us) ----
.param t0 = 6u per = 200n
Vp1e p1e 0 pulse(0 {vdd} {t0} 0.2n 0.2n 98.6n {per})
Vp1 p1 0 pulse(0 {vdd} {t0} 0.2n 0.2n 99.6n {per})
Vp2 p2 0 pulse(0 {vdd} {t0 + 102n} 0.2n 0.2n 95n {per})
* bottom plates: +0.3 / -0.3 V about vdd/2, stepping at each track start
Vap ap 0 pulse({0.5*vdd - 0.3} {0.5*vdd + 0.3} {t0} 0.3n 0.3n {per - 0.3n} {2*per})
Van an 0 pulse({0.5*vdd + 0.294} {0.5*vdd - 0.294} {t0 + 0.2n} 0.3n 0.3n {per - 0.3n} {2*per})
Cxp ap xp 1p
Cxn an xn 1p
Cpp xp 0 0.33p
Cpn xn 0 0.33p
Xsp xp p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsn xn p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* x plates float in hold: a 1 GOhm leak keeps their DC defined. Before the clock
* runs the plates and CMFB capacitors are isolated: they start at their working
* levels (an x plate left at 0 V would dump 0.7 pC on vcmi at the first p1e, a
* bench artefact that takes microseconds to recover).
Rxp xp vcmi 1g
Rxn xn vcmi 1g
.ic v(vint)=0 v(xp)={0.22*vdd} v(xn)={0.22*vdd} v(crtp)={0.5*vdd} v(crtn)={0.5*vdd} v(crbp)={0.25*vdd} v(crbn)={0.25*vdd}
* CMFB capacitors: top plate vcmo (track) / output (hold), bottom vbcm / ctrl
.model swm sw vt = {0.5*vdd} vh = 0 ron = 500 roff = 1e12
Vop op 0 pulse({0.5*vdd + 0.3} {0.5*vdd - 0.3} {t0} 0.3n 0.3n {per - 0.3n} {2*per})
Von on 0 pulse({0.5*vdd - 0.3} {0.5*vdd + 0.3} {t0} 0.3n 0.3n {per - 0.3n} {2*per})
Ectl ctlm 0 vol = 'v(vbcm) + 0.05'
Crp crtp crbp 0.25p
Crn crtn crbn 0.25p
S1 crtp vcmo p1 0 swm
S2 crtn vcmo p1 0 swm
S3 crbp vbcm p1 0 swm
S4 crbn vbcm p1 0 swm
S5 crtp op p2 0 swm
S6 crtn on p2 0 swm
S7 crbp ctlm p2 0 swm
S8 crbn ctlm p2 0 swm
.control
set num_threads=1
save v(vdd) v(vbp) v(vbpc) v(vbnc) v(vbn) v(vbd) v(vbcm) v(vcmo) v(vcmi) v(foldp) v(foldn) v(outp) v(outn) v(xo.pcp) v(iref) v(ctrl) i(vdd) i(vdda)
tran 0.1n 10u 0 0.2n
* ---- idle values ----
meas tran vbp_v avg v(vbp) from=5.0u to=5.9u
meas tran vbpc_v avg v(vbpc) from=5.0u to=5.9u
meas tran vbnc_v avg v(vbnc) from=5.0u to=5.9u
meas tran vbn_v avg v(vbn) from=5.0u to=5.9u
meas tran vbd_v avg v(vbd) from=5.0u to=5.9u
meas tran vbcm_v avg v(vbcm) from=5.0u to=5.9u
meas tran vcmo_v avg v(vcmo) from=5.0u to=5.9u
meas tran vcmi_v avg v(vcmi) from=5.0u to=5.9u
meas tran fold_v avg v(foldp) from=5.0u to=5.9u
let vocm = 0.5 * (v(outp) + v(outn))
meas tran outcm_v avg vocm from=5.0u to=5.9u
meas tran pcp_v avg v(xo.pcp) from=5.0u to=5.9u
let dctl = v(ctrl) - v(vbcm)
meas tran ctrl_off avg dctl from=5.0u to=5.9u
meas tran ibias avg i(vdd) from=5.0u to=5.9u
meas tran iota avg i(vdda) from=5.0u to=5.9u
meas tran vddv avg v(vdd) from=5.0u to=5.9u
* every measure must have run: a missing one stops the bench
let vcmo_err_mv = 1000 * (vcmo_v - 0.5 * vddv)
let vcmi_err_mv = 1000 * (vcmi_v - 0.22 * vddv)
let bias_ua = -1e6 * ibias
let bias_mw = -1e3 * vddv * ibias
let ota_ua = -1e6 * iota
let m10_vsd = vddv - pcp_v
let m6_vds = outcm_v - fold_v
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "vbn_v = $&vbn_v"
echo "vbd_v = $&vbd_v"
echo "vbcm_v = $&vbcm_v"
echo "vcmo_v = $&vcmo_v"
echo "vcmi_v = $&vcmi_v"
echo "vcmo_err_mv = $&vcmo_err_mv"
echo "vcmi_err_mv = $&vcmi_err_mv"
echo "bias_ua = $&bias_ua"
echo "bias_mw = $&bias_mw"
echo "ota_ua = $&ota_ua"
echo "fold_v = $&fold_v"
echo "outcm_v = $&outcm_v"
echo "m10_vsd = $&m10_vsd"
echo "m6_vds = $&m6_vds"
let ctrl_offset_mv = 1000 * ctrl_off
echo "ctrl_offset_mv = $&ctrl_offset_mv"
* ---- start-up: last time any output is more than 2 mV from its idle value ----
let tt = time
let n = length(tt)
let tlast = 0
let k = 0
while k < n
  if tt[k] > 5u
    break
  end
  let emax = max(abs(v(vbp)[k] - vbp_v), abs(v(vbpc)[k] - vbpc_v))
  let emax = max(emax, abs(v(vbnc)[k] - vbnc_v))
  let emax = max(emax, abs(v(vbn)[k] - vbn_v))
  let emax = max(emax, abs(v(vbd)[k] - vbd_v))
  let emax = max(emax, abs(v(vbcm)[k] - vbcm_v))
  let emax = max(emax, abs(v(vcmo)[k] - vcmo_v))
  let emax = max(emax, abs(v(vcmi)[k] - vcmi_v))
  if emax > 2e-3
    let tlast = tt[k]
  end
  let k = k + 1
end
let startup_us = 1e6 * tlast
echo "startup_us = $&startup_us"
* ---- kick at the sampling instants (p1e falls at t0 + n*per + 98.8 ns) ----
let kmi = 0
let kmo = 0
let kmc = 0
let j = 15
while j < 20
  let ts = 6u + j * 200n + 98.8n
  meas tran vi_s find v(vcmi) at=$&ts
  meas tran vo_s find v(vcmo) at=$&ts
  meas tran vc_s find v(vbcm) at=$&ts
  let kmi = max(kmi, abs(vi_s - vcmi_v))
  let kmo = max(kmo, abs(vo_s - vcmo_v))
  let kmc = max(kmc, abs(vc_s - vbcm_v))
  let j = j + 1
end
meas tran vcmi_pk max v(vcmi) from=6u to=10u
meas tran vcmi_pkn min v(vcmi) from=6u to=10u
let kick_vcmi_mv = 1000 * kmi
let kick_vcmo_mv = 1000 * kmo
let kick_vbcm_mv = 1000 * kmc
let kick_vcmi_peak_mv = 1000 * max(vcmi_pk - vcmi_v, vcmi_v - vcmi_pkn)
echo "kick_vcmi_mv = $&kick_vcmi_mv"
echo "kick_vcmo_mv = $&kick_vcmo_mv"
echo "kick_vbcm_mv = $&kick_vbcm_mv"
echo "kick_vcmi_peak_mv = $&kick_vcmi_peak_mv"
.endc
.end
