* loop: differential hold-phase loop gain

* clock periods, injection windows and tone amplitudes
.param nwarm=8 tramp=0 tclkstop={nwarm*200n + 150n} tva={nwarm*200n + 200n} tlead=100n tw=1u
.param tia={tva + tlead + tw + 100n} vamp=0.5m iamp=0.2u

* tone sum
.func tones(x) {sin(2*pi*2e+06*x + 0.0000) + sin(2*pi*4e+06*x + 0.1309) +
+ sin(2*pi*6e+06*x + 0.5236) + sin(2*pi*8e+06*x + 1.1781) +
+ sin(2*pi*1e+07*x + 2.0944) + sin(2*pi*1.3e+07*x + 3.2725) +
+ sin(2*pi*1.6e+07*x + 4.7124) + sin(2*pi*2e+07*x + 6.4141) +
+ sin(2*pi*2.4e+07*x + 8.3776) + sin(2*pi*2.8e+07*x + 10.6029) +
+ sin(2*pi*3.2e+07*x + 13.0900) + sin(2*pi*3.6e+07*x + 15.8389) +
+ sin(2*pi*4e+07*x + 18.8496) + sin(2*pi*4.5e+07*x + 22.1220) +
+ sin(2*pi*5e+07*x + 25.6563) + sin(2*pi*5.6e+07*x + 29.4524) +
+ sin(2*pi*6.3e+07*x + 33.5103) + sin(2*pi*7.1e+07*x + 37.8300) +
+ sin(2*pi*8e+07*x + 42.4115) + sin(2*pi*9e+07*x + 47.2548) +
+ sin(2*pi*1e+08*x + 52.3599) + sin(2*pi*1.25e+08*x + 57.7268) +
+ sin(2*pi*1.6e+08*x + 63.3555) + sin(2*pi*2e+08*x + 69.2459)}
.csparam tva={tva} tia={tia} tlead={tlead} tw={tw}
.include benches/common/hold_loop.spice
.options reltol=1e-3
.options klu

* break at the OTA inputs, both sides in opposition
Vmp xp mp 0
Bvp mp xop v = (time >= tva && time < tva + tlead + tw) ? vamp*tones(time - tva) : 0
Vmn xn mn 0
Bvn mn xon v = (time >= tva && time < tva + tlead + tw) ? -vamp*tones(time - tva) : 0
Bip 0 nip i = (time >= tia && time < tia + tlead + tw) ? iamp*tones(time - tia) : 0
Vmip nip xop 0
Bin 0 nin i = (time >= tia && time < tia + tlead + tw) ? -iamp*tones(time - tia) : 0
Vmin nin xon 0
Vctrl ctrl ctrlo 0

.control
set num_threads=1
save v(xop) v(mp) i(vmp) i(vmip)
let tstart = tva + tlead
let tstop = tia + tlead + tw
tran 0.1n $&tstop $&tstart 0.1n

* record at the break
let vinj = v(mp) - v(xop)
wrdata loop.txt v(xop) i(vmp) vinj i(vmip)

* plan: window starts, window length, tones in multiples of 1/tw
setplot new
let ts_v = const.tva + const.tlead
let ts_i = const.tia + const.tlead
compose plan values $&ts_v $&ts_i 1u 2 4 6 8 10 13 16 20 24 28 32 36 40 45 50 56 63 71 80 90 100 125 160 200
let index = vector(27)
setscale index
wrdata plan.txt plan
.endc
.end
