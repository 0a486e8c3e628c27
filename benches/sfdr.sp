* sfdr: held spectrum at 31/64 fs, full scale

.param fs=5e6 fin={31/64*fs} ampl=0.3 tclkstop=1 tramp=0
.include benches/common/macro.spice
.include benches/common/stimulus.spice
.options reltol=3e-5
.options klu

* differential input, 1.2 Vppd
Vsp sp 0 sin({vdd/2} {ampl} {fin})
Vsn sn 0 sin({vdd/2} {-ampl} {fin})

XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 clear_hold

.control
set num_threads=1
save v(outp) v(outn)
let nwarm = 10
let npts = 64
let tstop = (nwarm + npts) * 200e-9
tran 0.2n $&tstop 0 0.5n

* held samples 90 ns after each hold edge
let samples = unitvec(64)
let sidep = unitvec(64)
let siden = unitvec(64)
let k = 0
while k < npts
  let tk = (nwarm + k) * 200e-9 + 190.5e-9
  meas tran hp find v(outp) at=$&tk
  meas tran hn find v(outn) at=$&tk
  let samples[k] = hp - hn
  let sidep[k] = hp
  let siden[k] = hn
  let k = k + 1
end

* common mode at the sampling instants
let cm = (sidep + siden) / 2
let cm_pp_mv = 1e3 * (vecmax(cm) - vecmin(cm))
echo "cm_pp_mv = $&cm_pp_mv"

* records for clearhold.spectrum
setplot new
let held = tran1.samples
let heldp = tran1.sidep
let heldn = tran1.siden
let idx = vector(64)
setscale idx
wrdata held.txt held
wrdata heldp.txt heldp
wrdata heldn.txt heldn
.endc
.end
