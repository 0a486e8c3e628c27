ota_dc: OTA open-loop differential DC gain, unity-gain frequency and phase margin
* The OTA alone with 2.55 pF per side (C_L,eff of the hold phase). Loops are closed
* at DC only (review finding R1): a differential servo through 1 GH inductors sets
* the inputs so that the differential output sits at its target (zero: the output
* at common mode), and an ideal behavioural common-mode feedback on ctrl holds the
* output common mode at vdd/2. The AC input reaches the gates through 1 F
* capacitors. The bench compares its operating point with a short transient of
* the same circuit (its servo made fast, see below) and refuses to report (exit
* code 1, no gain_db printed) when they differ by more than 5 mV.
* Bias voltages come from ideal current sources into diode-connected replicas of
* the OTA's devices (same L, width and current divided by 4), so that the bench
* follows the corner. A cascode gate is its replica's Vgs shifted by the Vds that
* the sink (or load source) below it needs: its Vdsat at tt (from the GP's figures)
* plus 200 mV (margin, the cascode's body effect and the hot corners' Vdsat). Replica sizes follow the
* OTA's groups as the geometric program sized them (the GP report, section Sizes).
.param vod_target = 0
* supplies: the OTA alone on vdd_ota (its current is idd_ua), references apart
Vdd vdd_ota 0 {vdd}
Vddb vddb 0 {vdd}
Vcmo vcmo 0 {vdd/2}
Vcmi vcmi 0 {0.28*vdd}

* bias replicas (diode-connected, ideal currents)
XR0 vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=250.00 l=0.52 nf=50 ad=72.5 as=72.5 pd=500.6 ps=500.6
IR0 vbp 0 2.509e-05
XR4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=20.02 l=4.00 nf=5 ad=5.806 as=5.806 pd=40.62 ps=40.62
IR4 vddb vbn 2.759e-05
XR10 vbcm vbcm vddb vddb sky130_fd_pr__pfet_01v8 w=37.66 l=3.94 nf=8 ad=10.92 as=10.92 pd=75.9 ps=75.9
IR10 vbcm 0 1.505e-05
XR6 dnc dnc 0 0 sky130_fd_pr__nfet_01v8 w=16.87 l=0.75 nf=4 ad=4.892 as=4.892 pd=34.32 ps=34.32
IR6 vddb dnc 1.505e-05
XR8 dpc dpc vddb vddb sky130_fd_pr__pfet_01v8 w=17.62 l=0.37 nf=4 ad=5.11 as=5.11 pd=35.82 ps=35.82
IR8 dpc 0 1.505e-05
* cascode gates: the replica's Vgs plus the Vds of the device below
Ebnc vbnc dnc vshn 0 1
Vshn vshn 0 0.392
Ebpc vbpc dpc vshp 0 -1
Vshp vshp 0 0.394

* ideal common-mode feedback: ctrl = vbcm + (output CM - vdd/2), kept inside the
* rails; a gain of 1 keeps the CM loop (gm10/C_L, about 30 MHz) stable
Bcm ctrl 0 V = min(max(v(vbcm) + ((v(outp)+v(outn))/2 - v(vcmo)), 0), v(vddb))

* DC-only differential servo: the inputs at vcmi -/+ half the output error
Bfbp fbp 0 V = v(vcmi) - 0.5*(v(outp)-v(outn)-vod_target)
Bfbn fbn 0 V = v(vcmi) + 0.5*(v(outp)-v(outn)-vod_target)
Lfbp inp fbp 1G
Lfbn inn fbn 1G
* AC drive through 1 F: open at DC, a short at every AC frequency
Cacp inp acp 1
Cacn inn acn 1
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180

XOTA inp inn outp outn foldp foldn ctrl vbcm vbp vbpc vbnc vbn vdd_ota 0 ota
CLp outp 0 2.55p
CLn outn 0 2.55p

.control
set num_threads=1
op
let op_outp = v(outp)
let op_outn = v(outn)
let op_foldp = v(foldp)
let op_foldn = v(foldn)
echo "op: outp $&op_outp outn $&op_outn foldp $&op_foldp foldn $&op_foldn ctrl $&v(ctrl)"
* the servo's input difference that nulls the differential output: the OTA's
* input-referred offset (mismatch runs), in mV
let input_offset_mv = 1000*(v(inp) - v(inn))
echo "input_offset_mv = $&input_offset_mv"
* the transient: the same circuit with its DC servo made fast (1 nH, and the AC
* coupling 1 fF), so that the servo holds the inputs as it does at DC and the
* transient settles where the circuit really rests; then both go back for the AC.
alter lfbp = 1e-9
alter lfbn = 1e-9
alter cacp = 1e-15
alter cacn = 1e-15
tran 0.2n 200n
let np = length(v(outp)) - 1
let e1 = abs(v(outp)[np] - op1.op_outp)
let e2 = abs(v(outn)[np] - op1.op_outn)
let e3 = abs(v(foldp)[np] - op1.op_foldp)
let e4 = abs(v(foldn)[np] - op1.op_foldn)
* largest of the four differences, max(a, b) = (a + b + |a - b|)/2
let m12 = (e1 + e2 + abs(e1 - e2))/2
let m34 = (e3 + e4 + abs(e3 - e4))/2
let op_error_mv = 1000*(m12 + m34 + abs(m12 - m34))/2
meas tran idd_avg avg i(vdd) from=100n to=200n
let idd_ua = -1e6*idd_avg
echo "op_error_mv = $&op_error_mv"
echo "idd_ua = $&idd_ua"
if op_error_mv > 5
  echo "error: the operating point differs from the transient by more than 5 mV; gain not reported"
  quit 1
end
alter lfbp = 1e9
alter lfbn = 1e9
alter cacp = 1
alter cacn = 1
ac dec 20 1 10G
let vod = v(outp) - v(outn)
let gdb = db(vod)
let gph = 180/pi*cph(vod)
meas ac gain_at_10hz find gdb at=10
meas ac ugf_hz when gdb=0
meas ac ph_ugf find gph at=ugf_hz
let gain_db = gain_at_10hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + ph_ugf
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
