* cmloop: common-mode hold-phase loop gain

* clock periods, injection windows and tone amplitudes
.param nwarm=8 tramp=0 tclkstop={nwarm*200n + 150n} tva={nwarm*200n + 200n} tlead=300n tw=2u
.param tia={tva + tlead + tw + 100n} vamp=0.5m iamp=0.1u

* tone sum
.func tones(x) {sin(2*pi*1e+06*x + 0.1653) +
+ sin(2*pi*1.5e+06*x + 0.6614) + sin(2*pi*2e+06*x + 1.4881) +
+ sin(2*pi*2.5e+06*x + 2.6456) + sin(2*pi*3e+06*x + 4.1337) +
+ sin(2*pi*3.5e+06*x + 5.9525) + sin(2*pi*4e+06*x + 8.1020) +
+ sin(2*pi*5e+06*x + 10.5822) + sin(2*pi*6e+06*x + 13.3931) +
+ sin(2*pi*7e+06*x + 16.5347) + sin(2*pi*8e+06*x + 20.0070) +
+ sin(2*pi*1e+07*x + 23.8100) + sin(2*pi*1.2e+07*x + 27.9436) +
+ sin(2*pi*1.5e+07*x + 32.4080) + sin(2*pi*2e+07*x + 37.2031) +
+ sin(2*pi*2.5e+07*x + 42.3288) + sin(2*pi*3.2e+07*x + 47.7853) +
+ sin(2*pi*4e+07*x + 53.5724)}
.csparam tva={tva} tia={tia} tlead={tlead} tw={tw}
.include benches/common/hold_loop.spice
.options reltol=1e-3
.options klu

* break at ctrl, where the CMFB drives the OTA's load gates
Vmc ctrl mc 0
Bvc mc ctrlo v = (time >= tva && time < tva + tlead + tw) ? vamp*tones(time - tva) : 0
Bic 0 nic i = (time >= tia && time < tia + tlead + tw) ? iamp*tones(time - tia) : 0
Vmic nic ctrlo 0
Vxp xp xop 0
Vxn xn xon 0

.control
set num_threads=1
save v(ctrlo) v(mc) i(vmc) i(vmic)
let tstart = tva + tlead
let tstop = tia + tlead + tw
tran 0.1n $&tstop $&tstart 0.1n

* record at the break
let vinj = v(mc) - v(ctrlo)
wrdata loop.txt v(ctrlo) i(vmc) vinj i(vmic)

* plan: window starts, window length, tones in multiples of 1/tw
setplot new
let ts_v = const.tva + const.tlead
let ts_i = const.tia + const.tlead
compose plan values $&ts_v $&ts_i 2u 2 3 4 5 6 7 8 10 12 14 16 20 24 30 40 50 64 80
let index = vector(21)
setscale index
wrdata plan.txt plan
.endc
.end
