* dac: trim DAC transfer through all 32 codes

* DAC and bias block, folding nodes held at 0.3 V
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xb iref vbp vbpc vbnc vbn vbd vbcm vcmo vcmi vdd 0 bias
Xd foldp foldn t4 t3 t2 t1 t0 vbd vdd 0 trimdac
Vfp foldp 0 dc 0.3 ac 1
Vfn foldn 0 dc 0.3

* code pins decoded from one swept source, static at 0 or vdd
Vcode code 0 dc 0
Bt0 t0 0 V = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bt1 t1 0 V = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bt2 t2 0 V = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bt3 t3 0 V = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bt4 t4 0 V = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))

.control
set num_threads=1
dc vcode 0 31 1

* net current into foldp less foldn, sinks counted positive
let ip = -i(vfp)
let in = -i(vfn)
let inet = ip - in
let npts = length(inet)
if npts < 32
  echo "dac: DC sweep incomplete ($&npts points)"
  quit 1
end

* signed transfer, -15 (code 31) to +15 (code 15)
* Signed code +m sets t4 = 0 (into foldp), -m sets t4 = 1, m = t3..t0.
let s = vector(31)
let k = 0
while k < 15
  let s[k] = inet[31 - k]
  let k = k + 1
end
let s[15] = inet[0]
let k = 1
while k < 16
  let s[15 + k] = inet[k]
  let k = k + 1
end

* steps, monotonicity, residual current and INL
let lsb = (s[30] - s[0]) / 30
let iu_ua = 1e6 * (ip[15] + in[31]) / 30
let worst = 0
let mono = 1
let k = 0
while k < 30
  let st = s[k + 1] - s[k]
  let dev = abs(st / lsb - 1)
  if dev > worst
    let worst = dev
  end
  if st <= 0
    let mono = 0
  end
  let k = k + 1
end
let zero_ua = 1e6 * max(abs(ip[0]) + abs(in[0]), abs(ip[16]) + abs(in[16]))
let carry_lsb = (s[23] - s[22]) / lsb - 1
let inl = 0
let k = 0
while k < 31
  let e = abs((s[k] - s[15]) / lsb - (k - 15))
  if e > inl
    let inl = e
  end
  let k = k + 1
end
echo "iu_ua = $&iu_ua"
echo "worst_step_lsb = $&worst"
echo "zero_ua = $&zero_ua"
echo "mono = $&mono"
echo "carry_step_err_lsb = $&carry_lsb"
echo "inl_lsb = $&inl"
let vbd_v = v(vbd)[0]
echo "vbd_v = $&vbd_v"

* levels at full scale into foldp (code 15)
let von_v = v(xd.von)[15]
let s3_v = v(xd.s3)[15]
let s0_v = v(xd.s0)[15]
echo "von_v = $&von_v"
echo "s3_v = $&s3_v"
echo "s0_v = $&s0_v"

* capacitance added at foldp, Im(Y)/omega, all bits on and all off
* read at 1 MHz, 31.6 MHz (loop crossover) and 316 MHz (folding-node pole)
alter vcode dc = 15
ac dec 2 1e6 1e9
let cf = 1e15 * imag(-i(vfp)) / (2 * pi * frequency)
let cfold_on_ff = cf[0]
let cfold_on_30m_ff = cf[3]
let cfold_on_300m_ff = cf[5]
echo "cfold_on_ff = $&cfold_on_ff"
echo "cfold_on_30m_ff = $&cfold_on_30m_ff"
echo "cfold_on_300m_ff = $&cfold_on_300m_ff"

alter vcode dc = 0
ac dec 2 1e6 1e9
let cg = 1e15 * imag(-i(vfp)) / (2 * pi * frequency)
let cfold_off_ff = cg[0]
let cfold_off_300m_ff = cg[5]
echo "cfold_off_ff = $&cfold_off_ff"
echo "cfold_off_300m_ff = $&cfold_off_300m_ff"
.endc
.end
