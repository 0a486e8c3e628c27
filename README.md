# clear-hold

clear-hold is a differential bootstrapped track-and-hold macro on SKY130
(nfet_01v8 and pfet_01v8, 1.62 to 1.98 V, −40 to 125 C). It drives the 10-bit
SAR converter of a microcontroller at 5 MS/s. A 1.2 Vppd input through a 50 Ω
source is tracked while the clock is high, and held, flipped around its
sampling capacitors, into 2 pF per side while the clock is low. A 5-bit
sign-magnitude current DAC at the OTA's folding nodes trims the output offset
in production, and the tester procedure that sets it ships with the macro
(`clearhold/trim.py`).

## Quick start

Set up and run the main job, the sfdr bench at tt on the whole macro with the
drawn core extracted (it prints `sfdr_dbc`, `sndr_db`, `thd_dbc`, `hd2_dbc` and
`hd3_dbc`):

    make setup sfdr

Pass the tests, which is what `.ci/run` calls. This runs the GP sizing, draws
and extracts the core, runs the project's tests in `tests/cases/`, and then
runs `signoff run` on each configuration in `signoff/`, whole and side by side:

    make check

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`, which
CI prints.

## Requirements

- **signoff** (installed on this machine; see `signoff help`). It is the
  sign-off check: it runs the project's benches at the specification's corners
  with fixed-seed mismatch, draws nothing itself, and holds each figure to the
  locked limits.
- ngspice 45, Magic, Netgen and KLayout, and the SKY130 kit at `$PDK_ROOT`
  (device models, cap_mim_m3_1, res_high_po, and the sky130_fd_sc_hd cells,
  whose layout signoff extracts).
- Python 3 with numpy, scipy, pytest and matplotlib (`requirements.txt`,
  installed by `make setup`).

## How it works

```
                 clk ──► clkgen ──► p1 p1b p1e p2 p2b             (non-overlapping, p1e early)
                iref ──► bias ────► vbp vbpc vbnc vbn vbcm ─► OTA, CMFB
                          │   └───► vbd ─► trimdac ◄── t4 t3 t2 t1 t0 (static pins)
                          └───────► vcmo = vdd/2, vcmi = 0.22 vdd   │ foldp/foldn
  th_core (one side; the other mirrors it)                          ▼
            50 Ω                p1: track                 p2: hold
  vinp ─/\/\─ bootsw(p1) ── a_p ─┤ Cs 1 pF ├─ x_p ── xop ── OTA in(−)     folded cascode,
                               │    (MIM)     │              │            PMOS input
                               └─ bootsw(p2) ─┼──── outp ◄── OTA out(+) ─┬─ 2 pF (next stage)
                                              │                          ├─ CMFB, double sampled
                        NMOS (p1e) to vcmi ───┘     outp ═ bootsw(p1) ═ outn (shorted in track)
```

Every switch whose channel sits mid-rail is a constant-Vgs bootstrapped switch
(`blocks/bootsw.spice`). The sampling instant is the fall of p1e (bottom-plate
sampling). The held output is the sampled input, independent of the
capacitors' matching, plus the OTA's offset over β, which the trim removes.
The switched-capacitor CMFB holds the output common mode at `vcmo` in track and
in hold, with two refresh capacitors a side that take turns.

The core (`th_core`: switches, sampling capacitors, OTA, CMFB and their wiring)
is drawn by `layout/th_core.tcl` in Magic from the kit's device generators. The
input pair is common-centroid with dummies, and the sampling capacitors are a
common-centroid 2 × 4 array inside a ring of dummy units. The macro's other
blocks (bias, trim DAC, clock generator) are schematics; the clock generator's
kit cells come extracted from the kit's own layout.

![th_core layout](doc/th_core_layout.png)

### Pins

| pin | direction | function |
|---|---|---|
| `vinp`, `vinn` | in | differential input, 1.2 Vppd about vdd/2, through 50 Ω |
| `outp`, `outn` | out | held differential output into 2 pF per side |
| `clk` | in | 5 MHz clock, high = track; the hold edge is its fall at the pin |
| `iref` | in | 10 µA reference current, flowing into the pin from vdd |
| `t4` … `t0` | in | trim code, static: `t4` is the sign, `t3` … `t0` the magnitude |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

### The trim procedure

The tester shorts both inputs to the common mode, reads the held differential
output, and searches the signed code from −15 to +15. It reads code 0 (the
untrimmed offset) and both ends, bisects on the sign, and keeps the best of
c−1, c and c+1. The ends, the final three codes and the chosen code are read
settled (two successive readings within 0.05 mV). An offset beyond the DAC's
range is reported as such, never as trimmed, and a garbled reading stops the
procedure without choosing a code. In the trim bench of the CI run, each part took 38 to
40 clock periods, the two temperature checks included.

## Results

All figures below come from one run, **CI run 2026-12-25**: `.ci/run` on a clean
clone with an empty HOME, which took 22 min 18 s on 8 cores. The three
configurations ran side by side: `clear-hold` took 1,265 s and ended SIGNOFF OPEN,
`th_core` took 174 s and ended SIGNOFF PASS, and `clkgen` took 64 s and ended
SIGNOFF OPEN. In `clear-hold`, 27 of 34 rows passed, and every row that failed is
in `signoff/pending`. The source column says which netlist the figure was
measured on. "Extracted" means th_core as drawn and extracted, with the rest of
the macro at transistor level.

| row (limit) | worst | range over the corners | source |
|---|---|---|---|
| sfdr (≥ 62 dBc, 2 mismatch samples a corner) | 75.7 dBc, ss_hot | tt 82.6–83.9, ss_hot 75.7–75.9, ss_cold 76.2–76.3, ff_hot 78.3–87.2, ff_cold 78.4–82.5 | extracted |
| sfdr_schematic (stretch, ≥ 70 dBc, tt) | 89.9 dBc | — | schematic |
| settling (≤ 0.5 mV at 80 ns) | 0.074 mV, ff_hot | 0.0007 … 0.074 | extracted |
| settling in `th_core` (tt, ss_cold, ff_hot) | 0.074 mV, ff_hot | — | extracted |
| phase_margin (≥ 60°) | 82.8°, tt | 82.8 … 85.3; crossover 25.1 (ff_hot) … 39.4 MHz (ss_cold) | extracted |
| cm_loop_stability (≥ 45°) | 92.0°, ss_hot | 92.0 … 104.1; crossover 6.8 … 8.6 MHz | extracted |
| ota_gain (≥ 62 dB) | 68.2 dB, ss_hot | 68.2 … 70.3 | schematic (the OTA alone, biased by the bias block) |
| offset_trimmed (±0.8 mV, 3 × 10 samples) | +0.364 mV, ff_cold | −0.341 … +0.364 | extracted |
| trim_step (≤ 1.2 mV) | 0.819 mV, ff_cold | 0.689 … 0.819 | extracted |
| offset_untrimmed (reported) | −3.47 mV | −3.47 … +2.40 | extracted |
| offset_at_cold, offset_at_hot (reported) | −0.80 mV, +1.14 mV | −0.80 … +0.62, −0.67 … +1.14 | extracted |
| power (≤ 1.6 mW, tt) | 0.716 mW | — | extracted |
| startup (≤ 20 cycles, differential and common mode) | 10, ss_hot | 7 … 10 | extracted |
| model_sfdr_match, sndr_model | — | — | **pending**: the model is not built |
| logic_bench, logic_reset, flow_* | — | — | **pending**: the clock generator's RTL and flow are not built |
| clkgen non_overlap (`clkgen` configuration) | — | — | **pending**: the routed block is not built |

The project's own rows (budgets of the architecture and of the design review),
from the same run:

| row (limit) | worst | source |
|---|---|---|
| output_cm_hold (≤ 5 mV from vcmo, 80 ns into hold) | **5.76 mV at ss_cold: missed**, 0.76 … 4.94 mV elsewhere | extracted; pending |
| tail_headroom (≥ 50 mV) | 64.3 mV, ss_cold | schematic |
| bootsw charge at turn-on and turn-off (≤ 50 fC, wsw = 12) | 29.7 fC (ss_hot), 21.5 fC (ff_cold) | schematic |
| bootsw stress (≤ vdd + 0.1 V), wsw = 12 and the CMFB's wsw = 1 | 0.089 V, 0.086 V (ss_cold) | schematic |
| bootsw on-resistance (≤ 135 Ω) and its spread over 0.6–1.2 V (≤ 15 Ω) | 128.6 Ω, 12.2 Ω (ss_hot) | schematic |
| clkgen delay (≤ 8 ns), gap (1–3 ns), lead (0.5–1.5 ns), track-edge gap (≥ 0.5 ns) | 4.52 ns, 1.40–2.65 ns, 0.62–1.18 ns, 0.82 ns | kit cells extracted |
| dac_step with mismatch (≤ 0.3 LSB, 5 samples at tt, ss_cold, ff_hot) | 0.177 LSB, ss_cold | schematic |
| bias kicks on vcmi, vcmo (≤ 5 mV); bias power (≤ 0.2 mW, tt) | 1.53 mV, 3.04 mV; 0.182 mW | schematic |

The planted faults were caught in the same run. In `clear-hold`, the vcmi tap
three units high (`tests/faults/vcmi_tap.patch`) fails tail_headroom at
ss_cold (−55.5 mV). In `th_core`, a sampling unit's top plate on the wrong side
(`tests/faults/layout_unit_swap.patch`) fails LVS.

**The drawn core.** It measures 373.3 µm × 190.8 µm, and signoff reports
`th_core.area_um2` = 71,227. The extraction's wiring capacitance comes from the
merged extraction of the CI run:

| net | wiring capacitance |
|---|---|
| xp, xn | 90.3 fF, 91.2 fF; 48 fF of each is coupling to its own bottom plate, in parallel with Cs |
| xop, xon | 31.2 fF, 31.4 fF |
| outp, outn | 235.9 fF, 222.4 fF |

The feedback factor β is about 0.77 on the schematic, the GP's prediction at
tt. With the extracted wiring on x added to the GP's device capacitances, the
estimate is about 0.74. This is an estimate from those capacitances, not a
simulated figure. The loop crossover at tt moved from 38.0 MHz on the
schematic (design run, `signoff sim signoff/clear-hold.toml loop --schematic
--corner tt`) to 31.1 MHz extracted (CI run).

The extraction's cost was measured on the sfdr bench at tt, one run each, in
design runs of `signoff sim … sfdr --corner tt --samples 0`. The schematic took
163 s. Magic's extraction of the first drawn core, as written, took 485 s, 3.0
times as long. The merged extraction that the benches use, of the next
version of the core, took 273 s, 1.7 times as long. CI's
budget was fitted to the merged figure: the trim bench reads each part in at
most 40 periods, and the three configurations run side by side.

Note that the sfdr figures are limited by ngspice's default tolerance
(reltol = 1e-3), which leaves held samples with isolated errors of 0.2 to
0.6 mV. A design run of the extracted sfdr bench at tt with reltol = 1e-4 read
97.7 dBc. CI keeps the default tolerance for time.

Other documents:
- `doc/gp-report.md` gives the OTA's sizes, the GP's prediction against
  ngspice and the margin of every constraint (generated by `make gp`).
- `doc/crossings.md` gives the block benches at the crossings of the ranges
  (generated by `make crossings`, outside CI).
- `doc/design_review.rst` is the review table: every finding with its fix and
  the run that covers it.
- `doc/failures.md` lists the design failures met on the way.
- `doc/plan-changes.md` lists where the blocks' ports depart from the plan.

## Layout of the project

| path | contents |
|---|---|
| `blocks/` | one leaf a file: `bootsw`, `sampcap`, `ota`, `cmfb`, `th_core`, `trimdac`, `bias`, `clkgen` |
| `top/` | `clear_hold.spice` (the macro above its cells, and `clear_hold_open` with its loops open) and `wireloads.spice` (estimated wiring between the undrawn cells) |
| `layout/` | `th_core.tcl` (the drawn core), `merge.py` (joins an extraction's parallel fingers), `plot.py` (the layout picture) |
| `benches/` | plain ngspice decks, one a bench; `common/` holds the macro's includes, the shared stimulus and the hold-loop set-up |
| `clearhold/` | product code: `spectrum.py` (SFDR), `loopgain.py` (loop gain from a time-domain injection), `trim.py` (the trim procedure), `trim_bench.py`, `sfdr_schematic.py`, `crossings.py`, `ngsession.py`, `gp/` (OTA sizing by geometric programming), `kit.py` |
| `signoff/` | `clear-hold.toml`, `th_core.toml`, `clkgen.toml`, their locked limits files, and `pending` |
| `tests/cases/`, `tests/faults/` | the project's own tests; the planted faults |
| `doc/` | the documents listed above |

## Not done yet

The real-number model, the clock generator's RTL with its Icarus benches and
flow, the routed clock generator timed in the macro, the datasheet, and the
house style through every file come next. Their rows and faults are listed in
`signoff/pending`. The common-mode budget row output_cm_hold misses by 0.76 mV
at ss_cold on the extraction, and it is listed there as well, with its
attempts.
