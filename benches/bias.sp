* bias: bias block levels, start-up and reference kick

* supplies ramped from 0 over tr, every node starting at 0
.param tr = 1u
Vdd vdd 0 pwl(0 0 {tr} {vdd})
Vdda vdda 0 pwl(0 0 {tr} {vdd})
Iref vdd iref 10u
Xb iref vbp vbpc vbnc vbn vbd vbcm vcmo vcmi vdd 0 bias

* OTA on the bias outputs, on its own supply so that the bias current is read alone
Xo vcmi vcmi outp outn foldp foldn ctrl vbcm vbp vbpc vbnc vbn vdda 0 ota
Co1 outp 0 2p
Co2 outn 0 2p

* ideal common-mode loop, proportional and integral
* Keep the proportional gain low (0.3), since a high gain oscillates with this
* OTA, and clamp ctrl to the rails for the supply ramp.
Bcm ctrl 0 V = max(0, min(v(vdda), v(vbcm) + 0.3 * (0.5 * (v(outp) + v(outn)) - v(vcmo)) + v(vint)))
Gint 0 vint cur = '1e-6 * (0.5 * (v(outp) + v(outn)) - v(vcmo))'
Cint vint 0 1p
Rint vint 0 1e12

* trim DAC gate load on vbd, 17 units of about 1 pF
Cvbd vbd 0 17p

* clock of the kick loads, from t0
.param t0 = 6u per = 200n
Vp1e p1e 0 pulse(0 {vdd} {t0} 0.2n 0.2n 98.6n {per})
Vp1 p1 0 pulse(0 {vdd} {t0} 0.2n 0.2n 99.6n {per})
Vp2 p2 0 pulse(0 {vdd} {t0 + 102n} 0.2n 0.2n 95n {per})

* sampling capacitors, top plates to vcmi through p1e switches
* bottom plates step 0.6 V at each track start, n side 2 % less, 0.2 ns late
Vap ap 0 pulse({0.5*vdd - 0.3} {0.5*vdd + 0.3} {t0} 0.3n 0.3n {per - 0.3n} {2*per})
Van an 0 pulse({0.5*vdd + 0.294} {0.5*vdd - 0.294} {t0 + 0.2n} 0.3n 0.3n {per - 0.3n} {2*per})
Cxp ap xp 1p
Cxn an xn 1p
Cpp xp 0 0.33p
Cpn xn 0 0.33p
Xsp xp p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsn xn p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leaks that define the floating x plates at DC
Rxp xp vcmi 1g
Rxn xn vcmi 1g

* Start the x plates and CMFB capacitors at their working levels. From 0 V the
* first p1e would dump their charge on vcmi, a bench artefact.
.ic v(vint)=0 v(xp)={0.22*vdd} v(xn)={0.22*vdd} v(crtp)={0.5*vdd} v(crtn)={0.5*vdd} v(crbp)={0.25*vdd} v(crbn)={0.25*vdd}

* CMFB capacitors: to (vcmo, vbcm) in track, to (output, vbcm + 50 mV) in hold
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

* idle values, 5.0 to 5.9 us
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

* figures, stopping here if a measure failed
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

* start-up: last time an output is more than 2 mV from its idle value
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

* kick at the sampling instants of the last five periods, once the loads'
* first connection has settled (p1e falls 98.8 ns into each)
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
