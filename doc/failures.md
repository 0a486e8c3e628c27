# Design failures

Each failure met while designing clear-hold: its symptom, its cause and its fix.

## Benches

- **Loop bench: transient aborted at 2 ps, "timestep too small".**
  Cause: the DC paths of the hold loop were 1 MH inductors, present in the
  transient that sets their sources; with the clock edge at the start the
  integration of the stiff inductor loop failed. Fix: the DC paths are 1 Gohm
  servos (their pole with x's ~1.3 pF is near 120 Hz, five decades below the
  crossover), held open (1e15 ohm) during the transient and set to 1 Gohm for
  the operating point and the AC runs.
- **Loop bench: singular matrix at the operating point.** Cause: a development
  stand-in of the CMFB drove ctrl from an ideal source, in a loop with the DC
  path of ctrl. Fix: the stand-in was given a series resistance; the product's
  CMFB (capacitors on ctrl) has no such loop.
- **Loop bench: a flip switch read 844 ohm at the operating point.** Cause: a
  bootstrapped switch has no DC state: in a DC operating point its boost
  capacitor is open and its charge undefined, so the gate is not boosted.
  Fix: the switch's on-resistance is read in the bench's transient, with the
  switch clocked by the macro's own p2, and the operating point of the AC runs
  holds each conducting boost capacitor at its transient voltage through a
  1 Gohm servo.
- **`meas ... find v(a,b)` failed in a control block.** Cause: ngspice's
  `meas` in a control block does not take a node pair. Fix: each node is
  measured alone and the difference is taken with `let`.
- **Loop bench: the operating point sat 12 mV from the transient.** Cause: the
  references that the switches load (vcmo, vcmi, vbcm) sit 3-11 mV lower in the
  running circuit than at DC: every bootstrapped switch draws the charge of its
  boost capacitor's parasitics from its driven side at each turn-on (~0.5 uA
  from vbcm, ~0.4 uA from vcmo at tt). Fix: the bench solves, from three
  operating points, the DC currents out of those nodes that put them at their
  transient levels, and applies them for the AC runs' operating point.
- **Loop bench: 3.5 mV left between operating point and transient on ctrl.**
  Cause: ngspice's gmin (1e-12 S at each junction) on the several junctions of
  ctrl and x draws ~3 pA through the 1 Gohm servos. Fix: 10 Mohm servos, still
  three orders above the nodes' impedance at the crossovers.
- **Loop bench: a reference to the first AC run's vectors failed.** Cause:
  ngspice numbers plots with one counter for all analyses, so after six
  operating points the first AC plot is `ac6`, not `ac1`. Fix: the deck keeps
  the plot's name (`set pv = $curplot`) and reads `{$pv}.v1`.
- **Own ngspice runs disagreed with signoff's by tens of mV.** Cause: signoff's
  start-up file sets `ngbehavior=hsa` (and more); a bare `ngspice -b` or
  `ngspice -n` run does not. Fix: debugging runs set SPICE_USERINIT_DIR to
  signoff's start-up folder, and the trim bench's session reads it (no `-n`
  when it is set).
- **Bias bench: the ideal common-mode loop oscillated, and ctrl left the rails
  during the supply ramp.** Cause: a proportional gain of 20 was too high for
  this OTA, and the loop had no clamp, so the time step collapsed in the ramp.
  Fix: proportional gain 0.3 with an integrator, clamped to the rails.
- **Bias bench: an x plate starting at 0 V disturbed vcmi for microseconds.**
  Cause: at the first p1e it dumps about 0.7 pC on vcmi, a bench artefact.
  Fix: the x plates and CMFB capacitors start at their working levels (`.ic`).

## Whole macro

- **sfdr refused: "record is not coherent" (tone fitted at bin 31.018).**
  Cause: the held amplitude grew from 0.08 V to 0.58 V over the record: ctrl
  started near 0 V (a floating node at the operating point), the PMOS loads
  were fully on and the outputs sat at the rail while the CMFB crept up by
  ~0.03 V a period. The CMFB had Cc = 50 fF, Cr = 40 fF, sized against a
  stand-in OTA, while the GP's load sources put ~3.4 pF a side of gate on ctrl.
  Fix: the OTA's load sources are split, 25 of 31 fingers on vbcm and 6 on ctrl
  (a new OTA port, vbcm), and the CMFB's capacitors are 250 fF; the macro then
  starts in 5 periods and the spectrum's coherence check passes.
- **Trim step 1.77 mV (row 1.2 mV).** Cause: the DAC unit was set at 1.0 uA
  before the OTA's gm1 and beta were known. Fix: the bias block's DAC replica
  is 20 units (Iu = 0.5 uA); the step is 0.83-0.87 mV at tt.

## OTA and its geometric program (first cuts)

- **Hand-sized OTA gave 38 dB.** Cause: the tail and load PMOS were in triode:
  pfet_01v8 |Vth| is about 1 V, so a usual overdrive leaves no headroom at vcmi.
  Fix: sizing by the GP, with saturation and headroom bounds.
- **Device sweeps with current-forced drains failed to converge and took 3 min.**
  Cause: grid points that cannot carry their current. Fix: a DC sweep of the
  shared gate at fixed Vds, read at the grid currents by interpolation.
- **pfet Cgd came out negative.** Cause: the model reports the intrinsic pfet
  cgd with the opposite sign. Fix: Cgd = |cgd| + cgdo.
- **First GP result: 62 dB, 28 MHz, outputs at the rail at ff_hot.** Cause: the
  tail at L = 0.15 um; short-channel effects made its current 0.6-2x the
  replica's. Fix: a current-source bound (gds * 0.5 V <= 10 % of I) on M0, M4,
  M10 and Ic >= 1.2 I1.
- **ota_dc's operating-point check failed (36-85 mV).** Cause: an ideal CMFB of
  gain 20 made the bench's common-mode loop unstable. Fix: gain 1, clamped.
- **Sinks and load sources in triode in ota_dc.** Cause: cascode-gate diodes
  scaled by W/L give too little extra Vgs in weak or moderate inversion. Fix:
  replica Vgs plus an explicit shift.
- **ota_dc's check failed at ff_hot (8 mV) under signoff only.** Cause: the servo
  was open during the transient (1 GH, 1 F), so uV of error at the inputs came
  out amplified. Fix: 1 nH / 1 fF for the transient, back for the AC.
- **GP infeasible once sweep points at W = 500, 1000 um were added.** Cause:
  extrapolation beyond W = 200 um had been optimistic. Fix: the tail's margin
  above Vdsat lowered from 50 to 40 mV (phase one named the binding
  constraints each time). The tail stays at its W bound (open item).
- **0.1 V saturation margin per device infeasible.** Cause: swing at ss_hot and
  NEF at ff_hot pull the sinks' gm/Id apart. Fix: 75 mV.
- **8 dB of gain lost at the ±0.3 V swing edge at ss_hot, with a 50 mV
  saturation margin per device.** Cause: the margin was too small for the
  signal path at the swing edge, which raised the held output's third
  harmonic. Fix: 75 mV.
- **GP infeasible with 1 dB more gain at every corner.** Cause: phase one named
  the tail's headroom at ss_cold, the slew, the gain at ff_hot and the phase
  margin at ss_cold. Fix: the gain budget stays at 66 dB at tt and 64 dB at the
  other corners.

## Bootstrapped switch, CMFB, clock generator (first cuts)

- **Bottom plate fell to -0.4 V at turn-on (2.2 V across gate-control devices).**
  Cause: the boost capacitor's two plates float for a moment while the gate
  takes charge. Fix: the charge PMOS as wide as the switch, a weak
  capacitor-to-gate PMOS.
- **Gate minus far side reached vdd + 0.6 V closing onto a full-scale step.**
  Cause: the gate rose faster than the far side. Fix: a ~1 ns gate rise.
- **Gate-discharge cascode held 1.9 V drain-source at ss_cold; hit 1.9 V at
  turn-off.** Cause: its middle node floated at vdd - Vt, and fell before the
  gate. Fix: a PMOS holds that node at vdd while on; the lower device and that
  PMOS are driven from a slow local inverter.
- **Local inverter output at vdd + 0.12 V.** Cause: the clock edge coupled onto a
  small node. Fix: inverter PMOS L = 0.5 um, driven devices >= 1 um wide.
- **Gate minus bottom plate vdd + 0.13 V at turn-off.** Cause: the
  capacitor-to-gate PMOS too weak. Fix: 0.075 wsw, the charge PMOS at wsw.
- **CMFB common mode settled 0.48 V off (stand-in OTA).** Cause: a bootsw with
  ctrl as its driven side took 5-8 fC a period from the floating ctrl node.
  Fix: the vbcm-referenced booster `cmfb_refsw`.
- **clkgen lead 0.17 ns at ff_cold.** Cause: short-L delay cells spread 2.2x
  over corners. Fix: long-L dlygate4sd3_1 cells (1.4x).
- **p2-fall to p1e-rise gap 0.49 ns at ff_cold.** Fix: a dlygate4sd3_1 on the p2
  feedback.

## Bias and trim DAC (first cuts)

- **0.6 pF at the folding node from the DAC.** Cause: long-L sinks straight on
  the node. Fix: a cascode per bit and side at the node, its gate made inside.
- **Unequal bit currents with 0.42 um fingers; a model parameter check failed.**
  Cause: w=3.36 nf=8 l=0.5 fails the model's check; w=1.68 nf=4 gave 0.66x the
  current of four 0.42 um devices. Fix: the unit geometry repeated with m=.
- **Major-carry sigma 0.09-0.13 LSB.** Cause: strong-inversion sinks at their
  knee under the cascode. Fix: weak-inversion units (w=12 l=12) at 0.11-0.16 V.
- **91 fF at the folding node with all bits off.** Cause: l=2 cascodes under an
  off switch kept their channel. Fix: l=0.5.
- **33-41 fF at the folding node at 316 MHz with a bit on, the switch at the
  node and the cascode below it.** Cause: a conducting switch joins the cascode
  below it to the node (5 fF with the bit off). Fix: the cascode at the node,
  the switch below it.
- **vcmo kick did not shrink with twice the decoupling.** Cause: it is a DC
  shift (charge x frequency x Thevenin resistance). Fix: divider current
  10 -> 14.4 uA.
- **References took 4.4 us to start.** Cause: 45 kohm x 10 pF. Fix: decoupling
  split between the rails in the divider's ratio.
- **Iu 0.71 uA at ss_cold.** Cause: the vbn and vbd legs fed through the PMOS
  load replicas, out of headroom there. Fix: fed from the leg-S PMOS diode.
- **iref pin at ~1200 V at ss_cold.** Cause: the ideal current source had no
  path while the cascode was off. Fix: clamp diode XR3.
- **ctrl 50-96 mV below vbcm.** Cause: replica finger width unlike the OTA's.
  Fix: finger counts matched to 0.8 % in current per um.
- **Printed values wrong.** Cause: ngspice `let c`, `let e` collide with the
  constants c and e. Fix: other names.

## Review mends, corners and layout

- **Bootstrapped switch drained 0.5-0.8 pC from vin at every turn-off.** Cause:
  the bottom plate was pulled to vss while the gate, discharged late on
  purpose, kept MIN on; the charge PMOS also pulled the top plate down while
  MIN still tied the bottom plate to vin. Fix: a transmission gate (ph, phb)
  between MIN and the bottom plate, which opens at the ph edge.
- **A PMOS alone as that cut gave 241 ohm and 0.99 V Vgs at vin = 0.6 V.**
  Cause: with its well at vdd, body effect kept it near threshold. Fix: the
  NMOS half added.
- **Gate to bottom plate at vdd + 0.44 V at turn-off, once the cut was in.**
  Cause: with MIN no longer holding it, the bottom plate fell faster than the
  gate could follow. Fix: MBD at the minimum size.
- **Bottom plate floated up to 1.7 V with MBD driven from the delayed dn.**
  Cause: MGU drove it through MGF. Fix: MBD stays on phb.
- **A one-device gate pull-down to the bottom plate latched on.** Cause: MGF,
  held on by the high gate, kept gp low. Fix: the cascode pull-down stays.
- **Turn-on charge 50.9 fC at ff_hot.** Cause: gate-node capacitance of MCH,
  MIN and the cut. Fix: MIN and the cut at wsw/8, MCH at 0.75 wsw (0.5 wsw let
  the bottom plate dip and the stress reach vdd + 0.109 V at ss_cold).
- **GP infeasible with the CMFB's real load (0.5 pF a side).** Cause: slew,
  the starve ratio and the swing at ss_hot pulled against one another by 0.3 %.
  Fix: the program's phase-margin target 70 -> 67 degrees, still above the
  65 degree budget and computed with the conservative bound.
- **Output common mode 66 mV off at ss_cold in ota_dc, outputs near the rail
  with ideal replicas replaced by the bias block.** Cause: the PMOS mirror of
  the bias block (w = 4, l = 2) could not carry 10 uA at ss_cold and 1.62 V,
  so the sinks' gate leg ran 8 % high. Fix: the mirror at w = 16.
- **Output common mode 20-30 mV low at every corner.** Cause: the sinks'
  replica was two fingers against the OTA's 26; the kit's diffusion-length
  model gives inner fingers ~7 % more current, and with 6 of 31 load fingers
  on ctrl, 1 % of imbalance moved the common mode ~15 mV. Fix: finger counts
  of tail, sinks, loads and cascodes in whole ratios to their replicas, the
  load length capped at 2 um so that 14 of 21 fingers sit on ctrl, and the
  vbn replica 1 % wider; the error is within 3.5 mV at every corner.
- **vcmo dragged to 1.7 V at start-up with the outputs reset to vcmo.**
  Cause: the floating ctrl started near 0 V, the loads ran full on, and the
  OTA's common-mode current flowed through the reset switches into the
  reference divider. Fix: the outputs are shorted together in track and the
  CMFB is double sampled, so the common mode is held in both phases and no
  DC current reaches vcmo.
- **Loop bench could not run on an extracted core.** Cause: its operating
  point held each conducting boost capacitor by servos on nets inside the
  switches, which extraction renames. Fix: the loop gain is measured in the
  time domain in a long hold, by voltage and current tones injected at the
  loop-break ports.
- **Loop bench: ngspice parse error in the tone sum.** Cause: a continuation
  line's leading + is taken as the continuation mark, not as the operator.
  Fix: each continued line ends with the operator.
- **cmloop read 450 degrees.** Cause: the 0.5 MHz tone spanned one period of
  the window, the drift terms absorbed it, and its phase unwrapped a turn.
  Fix: tones span two periods or more, and the phase is read only at the two
  tones around the crossover.
- **settling: signoff flagged error_mv = 0.0008 as a unit slip.** Cause: the
  figure is that small. Fix: the bench lists it as printed.
- **clkgen delays 30-40 % longer on the kit's extracted cells.** Cause: the
  copied kit netlists had no junction areas. Fix: lead sd3 + sd1, gap
  2 sd3 + sd1, track edge sd3 + sd1.
- **Kit cells listed with parasitics = "c" did not reach the clkgen bench.**
  Cause: a listed clkgen brings its kit cells as plain netlists. Fix: clkgen is
  not listed in the models configuration; decks include it.
- **Layout: LVS opens on long paths.** Cause: a column matched its track by
  comparing a raw y against a rounded one. Fix: a 0.01 um tolerance.
- **Layout: outn shorted to ctrl.** Cause: a metal4 tab from a top plate crossed
  the generator's metal4 strip of the bottom plate. Fix: top plates leave on
  the side away from the strip.
- **Layout: capm.11 and capm.2b_a errors.** Cause: metal3 tabs out of bottom
  plates and via stacks within 1.34 um of capm. Fix: bottom plates leave
  through the strip, row gaps 4.6 um, vias 1.4 um or more from capm.
- **Layout: nwell.2a errors between PMOS rows.** Fix: 1 um more row space.
- **Layout: 15 extra nets in the extraction.** Cause: the re-solved M4 row was
  wider than the OTA's tracks. Fix: tracks span the widest row.
- **Layout: LVS split vdd after the core was re-centred.** Cause: the OTA's
  supply tracks no longer reached the edge columns, and nothing joined them to
  the switch rows. Fix: supply risers from the OTA up to the channel's tracks.
- **sfdr on the extraction read 78-86 dBc against 104 dBc on the schematic,
  with isolated sample errors of 0.2-0.6 mV.** Cause: ngspice's default
  reltol (1e-3) lets the held value carry errors of that size. A run at
  reltol = 1e-4 read 97.7 dBc at tt. Fix: none in CI, where the default
  tolerance is kept for time; the figures are stated with this floor.
- **Extracted benches ran 3 times slower than the schematic.** Cause: Magic
  writes each finger as its own device (715 against the schematic's 330).
  Fix: `layout/merge.py` joins parallel fingers and capacitors.
- **Output common mode 5-11 mV from vcmo 80 ns into hold, on the extraction
  only.** Attempts: (1) the outputs reset to vcmo in track (dragged vcmo, see
  above); (2) the double-sampled CMFB with the bias block's replicas trimmed
  for balance: within 3.5 mV on the schematic, 10.9 mV at ss_hot extracted,
  where every booster referenced to vbcm drew its turn-on charge from vbcm
  and moved it 7-13 mV; (3) the vbcm- and ctrl-side CMFB switches made plain
  NMOS and vbcm's decoupling moved to vss and made four times larger: 5.8 mV
  at ss_cold and 4.9 mV at ff_hot; (4) twice the decoupling on vcmo: no
  change. What is left is a common-mode step of about 20 mV at the hold edge,
  from the switches' charge, decaying with the common-mode loop. The row
  stays pending with its best figure.
- **CMFB switches at wsw = 1 over the stress limit (vdd + 0.19 V at
  ss_cold).** The unit bench checked only wsw = 12, and one of its stress
  sums read the wrong gate (phb for dn) and left out the inverter pair. Cause:
  at the ph rise the charge of gp and the cut empties into the floating bottom
  plate and lifts t, while g is pulled below vss; at turn-off a 0.42 um MPG
  lets g lag t. Fix: width floors that bite only at small wsw (MCH 5 um, MPG
  0.84 um, MGC 1.5 um, MGP 2.5 um), and wsw = 1 instances in the bench. A
  larger boost capacitor floor and a longer MGK both made it worse.
- **Layout: the script's own spacing check stopped the build ("column outn
  meets column vss").** Cause: after the CMFB row shrank, pass-through columns
  were left in gaps that now sat on the output-short switch's vss column. Fix:
  those columns moved to gaps outside that switch's span.

## Clock generator through the stock flow

- **The clk-to-p2 path went untimed.** The flow reported clk to p1 (3.05 ns)
  as its worst path, while clk to p2 takes 6.80 ns at the slow corner. Cause:
  OpenSTA cuts the loop through the two NOR gates at an arc of its own choice
  (here hold_gate B to Y) and ignores `set_disable_timing` there, which
  dropped the gap-delay path. Fix: each clk edge is timed in its own session,
  with the NOR input that the edge cannot reach disconnected (track_gate/B for
  the hold edge, hold_gate/B for the track edge). The report fails when a
  loop edge is left.
- **The SDF had a zero-delay arc.** `IOPATH B Y (0::0)` on the NOR whose arc
  the timer had cut. Fix: each edge writes its own SDF, and the two are
  merged. The merge refuses an arc left at zero.
- **LVS did not match (51 nets in the layout, 45 in the schematic).** Cause:
  the GDS carried the pins only on the pin layers, with each label at the
  pin's centre, and the routed wire stopped short of it. Fix: `flow/pins.tcl`
  draws each pin shape as wiring of its net before the final DEF.
- **The floorplan stopped with ODB-0137 at a top routing layer of met3.**
  Cause: the platform's clock-layer range starts at met3. Fix:
  `MIN_CLK_ROUTING_LAYER = met1`.
- **Icarus refused the SDF ("Chosen value not defined", "Could not find
  intermodpath").** Cause: the SDF had no typical values, and Icarus reads
  INTERCONNECT entries only with `-ginterconnect`. Fix: `write_sdf
  -include_typ`, and the logic bench compiles with `-ginterconnect`.
- **Icarus stopped in the kit's cell models.** Cause: the model of
  lpflow_bleeder_1 names a VPWR wire that its module lacks. Fix: the logic
  bench defines that cell's guard macro, so the cell is left out.

## Real-number model

- **Ron(vin) from the input impedance would have made the model's HD3 near
  −88 dBc (the transistors read −103 dBc).** The real part of the impedance
  at the pin varied by 30 Ω over ±0.3 V. Cause: shunt paths at the pin
  (junction and gate-coupling capacitance) change the real part but do not
  charge Cs; the lag of the sampled level varies by under 1 ps. Fix: the
  shape of Ron(vin) comes from rising and falling ramps through each level
  at the sfdr record's largest slope, and the impedance sets only its
  mid-scale value.
- **The transistor reference read 94.0 dBc at reltol = 1e-4, set by an HD2
  of −94 dBc in quadrature with any static term.** Cause: the solver's
  error. Fix: the model bench reruns the record at reltol = 1e-5, which
  reads an HD2 of −125 dBc.
- **Slew read 245 V/µs.** Cause: the charge-sharing jump at the flip. Fix:
  the largest dV/dt is taken only while the output crosses 25 to 65 % of
  the step.
- **Tau read 6.9 ns instead of 4.5 ns, on positive steps only.** Cause: the
  staircase changed level 150 ns into the period, and the step coupled
  through the open input switch into the held output. Fix: the level
  changes at 193 ns, after the read.
- **Tau read 19 ns at ss_cold.** Cause: the tail was fitted down to 100 µV,
  into the slow common-mode recovery of the full-scale step. Fix: the tail
  is fitted between 5 % and 0.5 % of the step.
- **vvp never exited when a parameter was missing.** Cause: `$fatal` ends
  the run only at the end of the time step, and loops whose settings had not
  been read yet ran on with zero delays. Fix: the loops start only once the
  settings are read and checked.
- **A slow hold was counted twice in the fits.** The held level read at its
  instant and the model's own slewing both applied. Fix: each held level is
  taken back through the model's own hold to its final level before the
  transfer is fitted.
- **A 0 V probe in series with the OTA's gate read a noise gain of 1, not
  1/β.** Cause: the gate capacitance sits on the probe's far side. Fix: β
  comes from the input device's cgg and the extracted wiring on x.
- **The model and logic benches included the clock generator's schematic
  beside the routed block that signoff supplies, and ngspice kept the first
  definition with only a warning.** Fix: the decks include no clock
  generator of their own, and a redefined subcircuit stops the fit.

## Tolerance and CI time

- **The model bench's transistor record ran at reltol 1e-4, not 1e-5.**
  Cause: the bench put its `.options reltol=1e-5` line after the deck's
  title, and once `benches/sfdr.sp` set `.options reltol=1e-4` of its own,
  ngspice took the later line (a deck with both lines reports 1e-4 in
  `option`). Fix: `clearhold.model_fit.with_reltol` replaces the deck's
  reltol line, and refuses a deck that sets it twice; the model bench,
  `sfdr_schematic` and the convergence runs use it.
- **The convergence script took a missed row for a failed run.** Cause:
  `signoff sim` exits 1 when a row is missed (output_cm_hold at ss_cold),
  as well as on errors. Fix: an exit of 1 counts only where every row line
  reads met, missed or measured; every figure is then read from the run
  folders, and a missing one fails.

## Common mode in the hold

- **sfdr at ss_cold, mismatch sample 2, read 61.5 dBc at reltol 1e-4 (76.1
  dBc at 1e-3).** The output common mode at the sampling instants moved
  19.5 mV p-p with the signal, each side's HD2 at -35 dBc, and it rose about
  30 mV 40 ns into any hold in which outn went to the top of the swing.
  Neither the tail's headroom (vcmi two divider units lower gave the same
  rise) nor the PMOS cascodes (190 mV over Vdsat at the top of the swing in
  a DC sweep) were the cause. Cause: the CMFB's hold-phase switch on the
  output side (XS3N, bootsw at wsw = 1) lost its boost in the layout. Its
  boosted gate and top plate carry about 22 fF of extracted wiring against
  a 57 fF boost capacitor, so the gate started about 0.95 V above the output
  (1.31 V on the schematic) and followed a rising output only in part. At
  the top of the swing at ss_cold the switch sat at threshold, and the
  refresh capacitor's plate lagged outn by up to 200 mV for 60 ns, so the
  CMFB read a common mode that was too low and pushed the real one up.
  Sample 2's threshold mismatch made the n side the slower one. The
  schematic does not show it. Fix: the output-side CMFB switches (XS3, XS7)
  at wsw = 10. At wsw = 6 and 8 the unit bench's small-switch stress at
  ss_cold read 0.140 and 0.122 V over vdd (bottom plate dipping below vss
  at turn-on, with the gate PMOS at its width floor), and at 12 it read
  0.169 V at ss_hot (at turn-off into 0.25 pF).
- **Four simulations ran at once where two were meant to.** Cause: the
  convergence script ran the two sides of the sfdr pair side by side with
  `signoff sim -j 1` each, and `signoff sim` still runs two of a bench's
  runs at once at `-j 1`. Fix: only pairs of single runs go side by side; a
  pair with samples runs its two sides one after the other with `-j 2`.
- **A convergence pair read a changed circuit.** Settling at ss_cold read
  0.299 and 0.346 mV (error) and 7.63 and 7.82 mV (common mode) at reltol
  1e-4 and 1e-5 at 19:47, and 0.0031 and 0.84 mV at 1e-5 four minutes
  later: the bias block, the CMFB and the core's extraction had been changed
  in between. Each pair's two runs start together on one circuit, so a pair
  stands; pairs of different times are not compared with each other.
- **Three sfdr posts of the "before" run failed on `No module named 'scipy'`.**
  Cause: scipy was being reinstalled in the shared Python at that minute
  (its folder is dated 19:22:32; the posts ran at 19:21:13-16), by a `pip
  install` of another worker on this machine. Fix: none in the project; the
  ngspice runs had finished, so their times are used, and their figures are
  not.
- **The KLU trial of the model's transistor record compared KLU with KLU.**
  Cause: `.options klu` had been added to `benches/sfdr.sp` while the trials
  were queued, and the trial's copy without KLU only left out adding the
  line, so both runs used KLU (380 and 366 s side by side, the spread of two
  like runs). Fix: the copy without KLU removes a KLU line, and the trial
  fails unless the log of the one run says "Using KLU" and the other's does
  not; the trial was run again.

## References held in the running macro

- **bias_kick_vcmo and bias_kick_vcmi read 3.0 mV on the bias bench, while
  the whole macro held vcmo 11.3 mV (tt) and 12.1 mV (ss_cold) below vdd/2
  and vcmi 6.4 and 6.2 mV below 0.22 vdd at the sampling instants.** Cause:
  the bias bench switched ideal `sw` loads and a behavioural CMFB, which draw
  no boost charge; in the macro the CMFB's four wsw = 1 bootstrapped switches
  on vcmo draw about 60 fC at each p1 and p2 edge (0.6 uA), through the
  divider's 22 kohm at vcmo, and vcmi followed through the string. Runs:
  `build/refs/base_refs_tt`, `base_refs_ss_cold`, `diag_tt` (ammeter in the
  vcmo port). Fix: the kick rows read the whole macro (`benches/refs.sp`),
  and vcmo is driven by a buffer from an unloaded vcmr divider.
- **Start-up at ss_cold took 17 periods: vcmo stepped about -1.3 mV, vcmi
  -0.6 mV, at periods 15 and 16 (G13).** Cause: ngspice's default reltol
  (1e-3) integrated the boosters' charge from vcmo short by up to a fifth
  (95-104 fC a period at periods 7-13, 114-116 fC from period 14 on, against
  116.6 fC from period 7 on at 1e-4), so vcmo sat 1.3 mV high until the time
  steps changed. The same deck read 7 periods at reltol 1e-4 and at 1e-5,
  with no step. Runs: `build/refs/diag_startup_ss_cold_1e-3`,
  `diag_startup_q_1e-3`, `diag_startup_q_1e-4`, `base_startup_ss_cold`.
  Fix: `benches/startup.sp` sets reltol 1e-4; the buffer now holds vcmo
  whatever the boosters draw.
- **First buffer (two stages, lag network from its high-impedance node to
  vdd): vcmo 34 mV off at the first read period at tt, 7.5 mV at ss_hot.**
  Cause: after the bench's start from an operating point, which leaves the
  boost capacitors undefined and pushes about 2 pC into vcmo, the lag
  capacitor wound up while the stage slewed, and its 1 us time constant set
  the tail. Run: `build/refs/v1_refs_tt`, `diag_v1`. Fix: Miller
  compensation from ba to vcmo, no integrator of its own.
- **Buffer offset 1.1-1.5 mV with no mismatch.** Cause: ba sat 0.15-0.24 V
  above the mirror's diode node, and the pair's drains at different levels
  (DIBL, mirror Vds) gave a systematic offset. Fix: XB6 sized so that its Vsg
  at its current equals the mirror's Vsg plus the degeneration drop (0.1-0.5
  mV left across corners, `build/refs/v6_bias_*`).
- **Start-up pulled vcmo to 0.45 V at ss_cold.** Cause: iref overshoots to
  1.27 V while vbnc is low during the supply ramp, and an iref-mirrored sink
  on vcmo drew far more than its 6 uA. Fix: the buffer's sink is a resistor
  (now the vcmi divider), with no bias to overshoot.
- **Start-up 9-12 periods at ss_cold with vcmr and vcmi on one string.**
  Cause: the x plates dump about 0.6 pC on vcmi at the first p1e (vcmi
  +121 mV), and the shared string carried 64 % of it to vcmr, which the
  buffer followed for about 1 us. Runs: `build/refs/v3_startup_ss_cold`,
  `v4_startup_ss_cold`, `diag_v3s`, `diag_v4s`. Fix: vcmr on a string that
  nothing loads; vcmi divided from the buffered vcmo (11/25), which also
  makes vcmi stiff.
- **vcmr lagged vdd/2 by 37 mV at the end of the supply ramp.** Cause: the
  input pair's gate capacitance to the substrate (40 x 4 um) on one side of
  vcmr's decoupling split. Fix: 5 + 5 units of split and XKR3 on the vdd
  side matching the gate's share (within 4 mV at ss_cold and ff_hot).
- **Buffer output impedance peaked at 2.3 times the decoupling's at 5.6 MHz
  at ff_cold (Miller 1 pF, zero resistor 110 kohm).** Cause: the zero
  resistor put a pole on ba near the crossover. Fix: 1.5 pF with 55 kohm
  (1.6 times at ff_cold, 1.2-1.5 elsewhere; AC decks in `build/refs/dev`),
  at no cost in start-up periods.
- **The settling pair of 21:52 failed: output_cm_hold "not measured".**
  Cause: the common-mode error now reads 0.110 mV at ss_cold, and signoff
  takes a figure 45 times under its 5 mV limit for one printed in the wrong
  unit unless the bench lists it in `as_printed`; the settling bench lists
  only `error_mv`. Both figures had converged (error 0.0045 and 0.0048 mV,
  common mode 0.110 and 0.119 mV at 1e-4 and 1e-5). Fix: not in this block
  (the bench entry is the common-mode designers'): `as_printed = ["error_mv",
  "cm_error_mv"]` once the figure is confirmed; the convergence row stays
  failed until then, since CI would fail the same way.

## vcmo buffer's loop

- **Phase margin 51.7-56.2 deg (crossover 0.91-2.27 MHz, worst at ff_hot and
  ss_hot), output impedance up to 1.23-1.33 times the decoupling's, and vcmo
  46-140 mV over its level after the bias bench's 1 us supply ramp.** Cause:
  the crossover sat above the output pole gm6/C_L (123 uS into 16.7 pF, about
  1.2 MHz at tt), the zero of 55 kohm with 1.5 pF (about 2.3 MHz) did not
  reach it, and the first stage's own poles (the L = 4 pair's, the
  degenerated mirror's) lie a few times above the crossover. Runs:
  `build/buf/b0_*` (vcmobuf), `base_bias_*`. Fix: Miller capacitor 2.1 pF
  (32 x 32 um) with 75 kohm: 71.1-73.0 deg, crossover 0.85-2.44 MHz, 70.9 deg
  at worst over three mismatch samples; vcmo 22-107 mV over after the ramp;
  offset and power unchanged. Runs: `build/buf/v1b_vcmobuf_*`, `v1b_bias_*`.
- **Miller capacitor 3 pF (55 kohm): 74.5-81.5 deg, but after the 1 us ramp
  vcmo overshot 106 mV at ff_hot (95 before) and lagged 163 mV at ss_cold
  (113 before).** Cause: while the supply ramps, ba follows vdd and vcmo
  follows vdd/2, so the Miller capacitor takes Cc (dvdd/dt)/2, 3 uA at
  ff_hot, from a 1.8 uA tail, and the pair slews. Runs:
  `build/buf/dev/runs/tran1u_c38_r55_*`. Fix: Cc kept near 2 pF; the margin
  comes from the zero resistor.
- **A capacitor Cc/2 from vdd to bz, feeding the ramp to XB6's gate, removed
  the overshoot (2 mV at ff_hot) but left vcmo 306 mV low at the end of the
  ramp at ss_cold.** Cause: it holds XB6 off while the pair is still below
  its threshold. Run: `build/buf/dev/runs/tran_c38_r55_xz_*`. Fix: dropped.
- **Degenerating the input pair (2 x 40 kohm) gained 6 deg but raised the
  offset's sigma from 0.50 to 0.81 mV (30 seeds, ss_cold).** Cause: the
  mirror's mismatch is referred to the input through the lower gm. Fix:
  dropped.
- **With the zero resistor at 75 kohm, the bias block alone ramped in 200 ns
  overshoots 16 mV at tt and 41 mV at ss_hot (3 and 21 mV with the first
  cut; 20 mV at ss_hot with 60 kohm).** Cause: not isolated; it grows
  with the zero resistor, while the 1 us ramp's overshoot shrinks with it.
  Runs: `build/buf/dev/runs/tran200n_*`, `fin_*_200n`. Fix: none; on the
  whole macro (200 ns ramp) vcmo settles by period 12 at ss_cold, and the
  start-up reads 17 periods at tt and 23 at ss_cold with either buffer, the
  slow part being vbcm (`build/buf/dev/st_*`, `stc_*`).
- **The output impedance still peaks at 1.19-1.41 times the decoupling's
  (first cut 1.23-1.33), at 5-7 MHz.** Cause: above the crossover the first
  stage's poles (the pair's fT of about 5 MHz at L = 4, the degenerated
  mirror) bring the loop's phase to -135 to -170 deg while |T| is -7 to
  -15 dB. A 60-65 kohm zero resistor keeps the peak at the first cut's, but
  the 1 us ramp's overshoot then grows (96-102 mV at ff_hot); a 0.5 pF
  capacitor from vdd to bz mends that but lags vcmo 198 mV at ss_cold (vcmo
  settled at 2.2 us). Runs: `build/buf/dev/runs/ac*_c3*`, `tran1u_c3*`,
  `*_x16_*`. Fix: none in this cut.
- **output_cm_hold still missed at ff_hot (-5.5 mV) once the lagging switch
  was mended.** What is left is static: the CMFB holds the output common
  mode at vcmo plus (ctrl - vbcm), and the bias block's load replica sets
  vbcm about 5.5 mV off the ctrl that balances the folded branches there.
  Attempt: a slow servo of vbcm, which sampled ctrl and vbcm late in each
  hold, integrated their difference on a capacitor and steered a small sink
  out of vbcm. In its last form start-up took 21 to 29 periods (vbcm still
  creeping at period 29) and the common mode 80 ns into hold read 10.7 mV
  at ss_hot and 17.0 mV at ff_hot. It was not kept; the row stays pending.
- **Trials with one sample were refused** (`SIGNOFF ERROR: --samples 0, or
  2 or more`). Fix: a KLU trial runs one nominal run a side, its rows
  copied without samples; a tolerance trial with `--at` takes two samples.
- **The model bench's KLU trial at ss_cold stopped on "row
  model_sfdr_match, not measured".** Cause: `--corner ss_cold` puts the tt
  row at ss_cold, where the bench makes no transistor record. Fix: a trial's
  configuration keeps only the rows whose corners hold the trial's corner.
- **The KLU trials of clkgen and bootsw stopped on "row clkgen_delay,
  measured: 3.6296".** Cause: the script took a row line for a failure
  unless "met", "missed" or "measured" was followed by a space. Fix: a word
  boundary; the two trials' figures were read from their run folders.
- **output_cm_hold got worse at the fast corners once the CMFB's output-side
  switches were wsw = 10: -7.01 mV at ff_hot and -5.00 mV at ff_cold in the
  CI run of 6eef801, against about -5.5 mV at ff_hot before (reltol 1e-4).**
  At 480 ns into hold the common mode reads -2.66 and -1.29 mV, so about
  4 mV is still settling at 80 ns. The larger switches draw 20 to 25 fC
  from each output at the fast corners (the wsw = 1 switches drew about
  10 fC). Not mended; the row stays pending.
