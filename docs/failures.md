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
