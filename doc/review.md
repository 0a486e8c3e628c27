# Review table

The findings of the plan's review ("clear-hold — design review of the plan",
R1–R11) and the cases of the plan's second review ("Cases from a second review
of the plan"), each with the test or run that shows it handled and its state.
"Run" names a bench of `signoff/clear-hold.toml` as `signoff run` (CI) or
`signoff sim … --corner tt` runs it; figures are those of the run named in the
README's results table.

| finding | what was done | test or run | state |
|---|---|---|---|
| R1 — AC benches settle at a false operating point | loop and cmloop close x, ctrl and each conducting boost capacitor at DC with 10 Mohm servos set from the deck's own transient, hold the switched references at their transient levels, compare the operating point with the transient and print no margin when `op_error_mv` > 5; ota_dc closes its loops at DC only and refuses beyond 5 mV | benches `loop`, `cmloop`, `ota_dc` print `op_error_mv`; `tests/cases/test_gp_bench.py` shows ota_dc refusing | handled at tt (loop and cmloop `op_error_mv` 4.1, ota_dc 5e-10), ss_cold (0.18), ff_cold (1.7); at ss_hot and ff_hot the benches refuse to report (8.9, 6.0 mV): pending, as the check means to (CI run 2026-12-25) |
| R2 — the model cannot come within 3 dB | the model is not built (later issue); the static transfer of the hold configuration is its planned gain | — | open: belongs to the model's issue (pending `model_sfdr_match`) |
| R3 — mid-rail switches near threshold at ss_cold | every mid-rail switch is a bootstrapped nfet (input, flip, output reset, CMFB; the CMFB's ctrl-side switch boosted from vbcm); only the vcmi switches are plain NMOS (~0.5 V overdrive at ss_cold) | bench `bootsw` (Ron 0.6–1.2 V, stress, every corner); `loop` prints `ron_flip_ohm`; `loop` and `settling` at ss_cold in CI | handled: flip switch 94 Ω at tt, 73 Ω at ss_cold, 121 Ω at ss_hot; loop 84.3° at ss_cold; settling 0.024 mV at ss_cold; switch stress ≤ vdd + 0.095 V (CI run 2026-12-25) |
| R4 — the trim DAC cannot saturate or steer | long-L weak-inversion unit sinks on their own gate bias vbd (own bias leg), a cascode and a switch per bit and side scaled with its weight, inverters and gates inside `trimdac` | bench `dac`: `worst_step_lsb`, `mono`, `zero_ua` at every corner | handled at every corner: monotonic, unit 0.44–0.49 µA, code 0 carries < 1 nA (CI run 2026-12-25, `make blocks`); with mismatch, in the design runs `signoff sim signoff/clear-hold.toml dac --samples 10` at tt, ss_cold and ff_hot (not part of CI), worst step 0.09 LSB and carry sigma 0.02–0.035 LSB |
| R5 — the GP's PM bound was not a posynomial | the PM bound uses the monomial gm1/C_L,min; the expression code refuses a posynomial denominator | `tests/cases/test_gp_solver.py` (refusal, known optimum) | handled: tests pass |
| R6 — the major carry sat where trims land | sign-magnitude DAC (t4 steers, code 0 = no correction), step ~0.9 mV, the procedure reads c−1, c, c+1 | bench `trim` (3 corners × 10 samples); `tests/cases/test_trim.py` | handled: 30 of 30 samples trimmed within −0.41 … +0.38 mV, step 0.79–0.98 mV (CI run 2026-12-25) |
| R7 — CI cannot fit a trim search of separate transients | one interactive ngspice session a sample: one transient stopped, read, re-coded and resumed; two short transients at −40 and 125 C | bench `trim` prints `periods`; `tests/cases/test_ngspice_pause.py` shows a source altered during a pause taking effect; `.ci/run` prints its time | handled: 35–36 periods a sample, ~1,900 periods in all CI; CI 8 min 36 s (CI run 2026-12-25) |
| R8 — "extracted core" left the core's switches out | th_core (switches, capacitors, OTA, CMFB) is the one cell to draw; not drawn yet | — | open: belongs to the layout issue (pending `th_core_layout`) |
| R9 — clock budget at the wrong corner | gap, lead and clk→p2 from long-L delay cells; budgets held at every corner | bench `clkgen`: `delay_ns`, `gap_ns`, `lead_ns`, `gap2_ns` at every corner | handled at every corner: delay ≤ 3.8 ns, gap 1.25–2.14 ns, lead 0.61–0.99 ns, gap2 ≥ 0.64 ns (CI run 2026-12-25, `make blocks`) |
| R10 — gain, β and PM budgets pulled apart | β enters the GP as 1/β = 1 + Cp/Cs; gain ≥ 66 dB tt, ≥ 64 dB every corner; margins of every constraint reported | `make gp` writes `docs/gp-report.md` (margins at tt, ss, ff); bench `ota_dc` at every corner | handled with thin margins: ota_dc 64.8 dB at ss_hot against the 64 dB budget (row 62); the tail sits at its width bound, its headroom at ss_cold binding (`docs/gp-report.md`) |
| R11 — the noise budget used the wrong kT/C | NEF ≤ 3 is a GP constraint (GP 2.99); the SNDR estimate from `.noise` belongs to the model | `docs/gp-report.md` (NEF margin) | partly: the `.noise` run of the hold loop comes with the model (later issue) |
| second review, case 1 — the routed clock generator is never the one the benches time | not built yet: the clock generator's RTL and flow come in a later issue; the rule is in the pending list: its RTL instantiates the kit cells of `blocks/clkgen.spice` and keeps them through the flow, and clkgen, sfdr and settling rerun on the routed netlist with its extracted wiring at every corner | pending `clkgen_routed_timing` | open: not built yet |
