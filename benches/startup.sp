* startup: macro from an empty start

* supply ramp of 200 ns, every node and capacitor starting at 0 V (uic)
.param tclkstop=1 tramp=200n
.include benches/common/macro.spice
.include benches/common/stimulus.spice
.options reltol=1e-4
.options klu

* constant input, -0.4 V differential about vdd/2
Esp sp0 0 vdd 0 0.5
Vdp sp0 sp 0.2
Vdn sn sp0 0.2

XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 clear_hold

.control
set num_threads=1
save v(outp) v(outn)
tran 0.2n 6u 0 0.5n uic

* held samples 90 ns after each hold edge
let nper = 30
let dm = unitvec(30)
let cm = unitvec(30)
let k = 0
while k < nper
  let tk = k * 200e-9 + 190.5e-9
  meas tran hp find v(outp) at=$&tk
  meas tran hn find v(outn) at=$&tk
  let dm[k] = hp - hn
  let cm[k] = (hp + hn)/2
  let hdm = hp - hn
  let hcm = (hp + hn)/2
  echo "period $&k held $&hdm cm $&hcm"
  let k = k + 1
end

* first period after which both stay within 1 mV
let dm_final = dm[29]
let cm_final = cm[29]
let cycles = 30
let k = 29
let settled = 1
while k >= 0
  if abs(dm[k] - dm_final) > 1e-3
    let settled = 0
  end
  if abs(cm[k] - cm_final) > 1e-3
    let settled = 0
  end
  if settled > 0
    let cycles = k
  end
  let k = k - 1
end
echo "final_v = $&dm_final"
echo "final_cm_v = $&cm_final"
echo "cycles = $&cycles"
.endc
.end
