* bias: bias block levels, start-up and power

* The bias block alone. Its effect on the blocks that it feeds is measured on
* the whole macro: refs (the references at the sampling instants), startup.

* supply ramped from 0 over tr, every node starting at 0
.param tr = 1u
.csparam tr = {tr}
Vdd vdd 0 pwl(0 0 {tr} {vdd})
Iref vdd iref 10u
Xb iref vbp vbpc vbnc vbn vbd vbcm vcmo vcmi vdd 0 bias
.options reltol=1e-4

.control
set num_threads=1
save v(vdd) v(vbp) v(vbpc) v(vbnc) v(vbn) v(vbd) v(vbcm) v(vcmo) v(vcmi) v(xb.vcmr) i(vdd)
tran 0.1n 6u 0 0.2n

* idle values, 5.0 to 5.9 us
meas tran vbp_v avg v(vbp) from=5.0u to=5.9u
meas tran vbpc_v avg v(vbpc) from=5.0u to=5.9u
meas tran vbnc_v avg v(vbnc) from=5.0u to=5.9u
meas tran vbn_v avg v(vbn) from=5.0u to=5.9u
meas tran vbd_v avg v(vbd) from=5.0u to=5.9u
meas tran vbcm_v avg v(vbcm) from=5.0u to=5.9u
meas tran vcmo_v avg v(vcmo) from=5.0u to=5.9u
meas tran vcmr_v avg v(xb.vcmr) from=5.0u to=5.9u
meas tran vcmi_v avg v(vcmi) from=5.0u to=5.9u
meas tran ibias avg i(vdd) from=5.0u to=5.9u
meas tran vddv avg v(vdd) from=5.0u to=5.9u

* figures, stopping here if a measure failed
let vcmo_err_mv = 1000 * (vcmo_v - 0.5 * vddv)
let vcmr_err_mv = 1000 * (vcmr_v - 0.5 * vddv)
let vcmi_err_mv = 1000 * (vcmi_v - 0.22 * vddv)
let buf_offset_mv = 1000 * (vcmo_v - vcmr_v)
let bias_ua = -1e6 * ibias
let bias_mw = -1e3 * vddv * ibias
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "vbn_v = $&vbn_v"
echo "vbd_v = $&vbd_v"
echo "vbcm_v = $&vbcm_v"
echo "vcmo_v = $&vcmo_v"
echo "vcmi_v = $&vcmi_v"
echo "vcmo_err_mv = $&vcmo_err_mv"
echo "vcmr_err_mv = $&vcmr_err_mv"
echo "vcmi_err_mv = $&vcmi_err_mv"
echo "buf_offset_mv = $&buf_offset_mv"
echo "bias_ua = $&bias_ua"
echo "bias_mw = $&bias_mw"

* vcmo after the ramp: its peak above and below its idle value
let vcmo_dev = v(vcmo) - vcmo_v
meas tran vcmo_hi max vcmo_dev from=$&tr to=5u
meas tran vcmo_lo min vcmo_dev from=$&tr to=5u
let vcmo_over_mv = 1000 * vcmo_hi
let vcmo_under_mv = -1000 * vcmo_lo
echo "vcmo_over_mv = $&vcmo_over_mv"
echo "vcmo_under_mv = $&vcmo_under_mv"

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
.endc
.end
