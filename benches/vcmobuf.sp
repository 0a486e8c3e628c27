* vcmobuf: vcmo buffer loop gain, phase margin and output impedance

* The bias block alone, with the buffer's real load: its decoupling and the
* vcmi divider inside the block, and the core's boost charge as its average
* current. Double injection at the buffer's feedback gate (xb.bf, at the
* block's break VFB).

.param tr = 1u iboost = 1u
Vdd vdd 0 dc {vdd} pwl(0 0 {tr} {vdd})
Iref vdd iref 10u
Xb iref vbp vbpc vbnc vbn vbd vbcm vcmo vcmi vdd 0 bias

* boost charge drawn by the core, average
Iboost vcmo 0 dc {iboost}

* injections, off until their run
Iinj 0 xb.bf dc 0 ac 0
Iout 0 vcmo dc 0 ac 0
.options reltol=1e-4

.control
set num_threads=1

save v(vcmo) v(xb.vcmr) v(vcmi) v(xb.ba) v(xb.bd) v(xb.bs) v(xb.bf) i(v.xb.vfb)

* operating point
op
let op_vcmo = v(vcmo)
let op_vcmr = v(xb.vcmr)
let op_vcmi = v(vcmi)
let op_ba = v(xb.ba)
let op_bd = v(xb.bd)
let op_bs = v(xb.bs)
let buf_offset_mv = 1000*(op_vcmo - op_vcmr)
echo "buf_offset_mv = $&buf_offset_mv"

* The same levels after a cold supply ramp; no loop gain is reported if
* they differ by more than 5 mV.
tran 1n 6u 0 2n
let np = length(v(vcmo)) - 1
compose errs values abs(v(vcmo)[np] - op1.op_vcmo) abs(v(xb.vcmr)[np] - op1.op_vcmr) abs(v(vcmi)[np] - op1.op_vcmi) abs(v(xb.ba)[np] - op1.op_ba) abs(v(xb.bd)[np] - op1.op_bd) abs(v(xb.bs)[np] - op1.op_bs)
let op_error_mv = 1000*vecmax(errs)
echo "op_error_mv = $&op_error_mv"
if op_error_mv > 5
  echo "error: the operating point differs from the transient by more than 5 mV; loop gain not reported"
  quit 1
end

* voltage injection
alter @v.xb.vfb[acmag] = 1
ac dec 40 1k 1g
let vf1 = v(xb.bf)
let vo1 = v(vcmo)

* current injection
alter @v.xb.vfb[acmag] = 0
alter iinj acmag = 1
ac dec 40 1k 1g
let ifb = i(v.xb.vfb)

* loop gain: Tv = -vo/vf, Ti = i into the driver side / i into the gate side
let tv = -ac1.vo1/ac1.vf1
let ti = ifb/(1 - ifb)
let tl = (tv*ti - 1)/(tv + ti + 2)
let gdb = db(tl)
let gph = 180/pi*cph(tl)
meas ac dc_gain_db find gdb at=1k
meas ac ugf_hz when gdb=0 fall=1
meas ac ph_ugf find gph at=ugf_hz
meas ac ugf_last when gdb=0 fall=last
meas ac ph_last find gph at=ugf_last
let pm_deg = 180 + min(ph_ugf, ph_last)
let ugf_mhz = ugf_hz/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* output impedance against the decoupling's, from its value at 100 MHz
alter iinj acmag = 0
alter iout acmag = 1
ac dec 40 1k 100meg
let zo = v(vcmo)
let np = length(zo) - 1
let cdec = imag(1/zo[np])/(2*pi*real(frequency[np]))
let zratio = mag(zo)*2*pi*real(frequency)*cdec
meas ac zpeak_ratio max zratio
let cdec_pf = 1e12*cdec
echo "cdec_pf = $&cdec_pf"
echo "zpeak_ratio = $&zpeak_ratio"
.endc
.end
