* startup: the whole macro from an empty start. The supply ramps from 0 to vdd
* in 200 ns; every node starts at 0 V (uic), so the CMFB, boost and reference
* capacitors start empty. The input is a constant -0.4 V differential through
* 50 ohm. Sample k is read 90 ns after its hold edge (k * 200 ns + 190.5 ns).
*   cycles = first period k from which every held sample to the end of the
*            run (period 29) lies within 1 mV of the last one.
.include top/wireloads.spice
.include top/clear_hold.spice
Vdd vdd 0 pwl(0 0 200n {vdd})
Iref vdd iref 10u
Vclk clk 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
Esp sp 0 vdd 0 0.5
Vdp sp spp 0.2
Vdn snn sp 0.2
Rsp spp vinp 50
Rsn snn vinn 50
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
tran 0.2n 6u 0 0.5n uic
let nper = 30
let s = unitvec(30)
let k = 0
while k < nper
  let tk = k * 200e-9 + 190.5e-9
  meas tran hp find v(outp) at=$&tk
  meas tran hn find v(outn) at=$&tk
  let s[k] = hp - hn
  let k = k + 1
end
let final = s[29]
let cycles = 30
let k = 29
let settled = 1
while k >= 0
  if abs(s[k] - final) > 1e-3
    let settled = 0
  end
  if settled > 0
    let cycles = k
  end
  let k = k - 1
end
echo "final_v = $&final"
echo "cycles = $&cycles"
.endc
.end
