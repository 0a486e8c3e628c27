* refs: references at the sampling instants in the running macro

.param fs=5e6 fin={31/64*fs} ampl=0.3 tclkstop=1 tramp=0
.csparam vsup={vdd}
.include benches/common/macro.spice
.include benches/common/stimulus.spice
.options reltol=1e-4

* differential input, 1.2 Vppd at 31/64 fs
Vsp sp 0 sin({vdd/2} {ampl} {fin})
Vsn sn 0 sin({vdd/2} {-ampl} {fin})

XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 clear_hold

.control
set num_threads=1
save v(xdut.xmac.p1e) v(xdut.xmac.vcmo) v(xdut.xmac.vcmi)
let nwarm = 10
let nread = 10
let tstop = (nwarm + nread) * 200e-9
tran 0.2n $&tstop 0 0.5n

* each reference at the fall of p1e, the sampling instant
let half = vsup / 2
let kmo = 0
let kmi = 0
let k = 0
while k < nread
  let td = (nwarm + k) * 200e-9 + 60e-9
  meas tran ts when v(xdut.xmac.p1e)=$&half fall=1 td=$&td
  meas tran vo find v(xdut.xmac.vcmo) at=$&ts
  meas tran vi find v(xdut.xmac.vcmi) at=$&ts
  let eo = 1000 * (vo - 0.5 * vsup)
  let ei = 1000 * (vi - 0.22 * vsup)
  let tsn = 1e9 * ts
  echo "sample $&k at $&tsn ns vcmo $&eo mV vcmi $&ei mV"
  let kmo = max(kmo, abs(eo))
  let kmi = max(kmi, abs(ei))
  let k = k + 1
end
echo "kick_vcmo_mv = $&kmo"
echo "kick_vcmi_mv = $&kmi"
.endc
.end
