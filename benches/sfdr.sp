* sfdr: the whole macro at transistor level, 1.2 Vppd at 31/64 fs through 50 ohm,
* 5 MS/s; a 64-point coherent record of the held differential output. The deck
* writes the 64 held samples to held.txt in its run folder (index, volts); the
* bench's post step (clearhold.spectrum) prints sfdr_dbc, sndr_db, thd_dbc,
* hd2_dbc and hd3_dbc from it and refuses a record that is not coherent.
*
* Clock: clk high = track; it rises at 0 and falls at 100.5 ns (50 %), the hold
* edge at the pin. Sample k is read 90 ns after its hold edge, at
* (nwarm + k) * 200 ns + 190.5 ns, after nwarm periods that let the references,
* the CMFB and the boost capacitors reach their steady state.
.include top/wireloads.spice
.include top/clear_hold.spice
.param fs=5e6 tclk=200n fin={31/64*fs} ampl=0.3 nwarm=10
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vclk clk 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
Vsp sp 0 sin({vdd/2} {ampl} {fin})
Vsn sn 0 sin({vdd/2} {-ampl} {fin})
Rsp sp vinp 50
Rsn sn vinn 50
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 clear_hold
* the next stage: 2 pF per side
CLP outp 0 2p
CLN outn 0 2p
.control
set num_threads=1
save v(outp) v(outn)
let nwarm = 10
let npts = 64
let tstop = (nwarm + npts) * 200e-9
tran 0.2n $&tstop 0 0.5n
let samples = unitvec(64)
let k = 0
while k < npts
  let tk = (nwarm + k) * 200e-9 + 190.5e-9
  meas tran hp find v(outp) at=$&tk
  meas tran hn find v(outn) at=$&tk
  let samples[k] = hp - hn
  let k = k + 1
end
setplot new
let held = tran1.samples
let idx = vector(64)
setscale idx
wrdata held.txt held
.endc
.end
