* model transfer: held levels over a staircase, with ramps and tone bursts in track

* The fit writes levels.spice, the staircase and the .tran line, into the run
* folder. Each level is reached on a ramp through the hold edge, so the held
* output gives the sampling lag as well.

.param tclkstop=1 tramp=0
.include benches/common/macro.spice
.include benches/common/stimulus.spice
.include levels.spice
.options reltol=1e-4

* tone burst, started at a zero crossing of the tone in every period
Vgate gate 0 pulse(0 1 {tburst} 1p 1p {nburst/ftone} 200n)
Vtone tone 0 sin(0 {atone} {ftone})

* sources with their current meters
Bsp spm 0 V = v(dcp) + v(gate)*v(tone)
Bsn snm 0 V = v(dcn) - v(gate)*v(tone)
Vmp spm sp 0
Vmn snm sn 0

XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 clear_hold

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn) v(vinp) v(vinn) i(vmp) i(vmn)
run
wrdata transfer.txt v(outp) v(outn) v(vinp) v(vinn) i(vmp) i(vmn)
.endc
.end
