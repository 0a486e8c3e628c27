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
drawn core and the routed clock generator extracted (it prints `sfdr_dbc`,
`sndr_db`, `thd_dbc`, `hd2_dbc` and `hd3_dbc`):

    make setup sfdr

Pass the tests, which is what `.ci/run` calls. This runs the GP sizing, draws
and extracts the core, takes the clock generator through the stock OpenROAD
flow, runs the project's tests in `tests/cases/`, and then runs `signoff run`
on each configuration in `signoff/`, whole and side by side:

    make check

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`, which
CI prints.

The datasheet, `doc/datasheet.md`, gives the pins, the timing, the trim
procedure and every figure with its source. `make plots` remakes its plots
after a whole `signoff run`.

## Requirements

- **signoff** (installed on this machine; see `signoff help`). It is the
  sign-off check: it runs the project's benches at the specification's corners
  with fixed-seed mismatch, draws nothing itself, and holds each figure to the
  locked limits.
- ngspice 45, Magic, Netgen and KLayout, and the SKY130 kit at `$PDK_ROOT`
  (device models, cap_mim_m3_1, res_high_po, and the sky130_fd_sc_hd cells
  with their layout, Liberty and Verilog models).
- Icarus Verilog 13 (`iverilog`, `vvp`) for the model and the logic benches.
- Yosys, OpenROAD and OpenSTA (`sta`), with OpenROAD-flow-scripts at
  `$FLOW_HOME` (platform sky130hd), for the clock generator's flow.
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
in hold, with two refresh capacitors a side that take turns. `vcmo` is driven
by a buffer from its own divider at vdd/2, so the boost charge that the
switches draw at each edge does not move it, and `vcmi` divides `vcmo`.

The core (`th_core`: switches, sampling capacitors, OTA, CMFB and their wiring)
is drawn by `layout/th_core.tcl` in Magic from the kit's device generators. The
input pair is common-centroid with dummies, and the sampling capacitors are a
common-centroid 2 × 4 array inside a ring of dummy units. The bias block and
the trim DAC are schematics.

![th_core layout](doc/plots/th_core_layout.png)

The clock generator is logic. `rtl/clkgen.sv` instantiates the same
sky130_fd_sc_hd cells as `blocks/clkgen.spice`, one for one, and `make flow`
takes it through the kit's stock OpenROAD flow (`flow/`) with every cell kept
and nothing inserted. The routed block is what every macro bench simulates,
extracted, and the logic bench times its RTL with the routed block's delays.
The flow times each clk edge to every phase (at most 8 ns, 5 % derate) at its
slow and fast corners. Lead and gap are measured in SPICE on the routed
block, because no delay window can hold them at both flow corners.

A real-number model in SystemVerilog (`model/`, one module a block) runs the
records that are too long for transistors. Its parameters come from block
simulations of the extracted netlists at the same corner
(`clearhold/model_fit.py`): Ron(vin) of the sampling path, the hold
configuration's static transfer as an odd polynomial of the output level, its
slew and time constant, the offset, and the noise from a `.noise` run of the
hold configuration. None is typed in.

The pins, the timing and the trim procedure as the tester runs it are in the
datasheet, `doc/datasheet.md`.

## Results

The figures come from one run, **CI run of 6eef801**: `.ci/run` on a clean
clone of that commit with an empty HOME, which took 42 min 11 s on 8 cores
and 204.6 core-minutes, while two other workers' simulations ran beside it on
the same machine. The three configurations ran side by side:

| configuration | wall time | core time | verdict |
|---|---|---|---|
| `clear-hold` (the macro, kind models) | 2,398 s | 11,662 s | SIGNOFF OPEN: 35 of 36 items of the specification table met; the one miss, output_cm_hold, is in `signoff/pending` |
| `th_core` (the drawn core, kind analog) | 222 s | 277 s | SIGNOFF PASS |
| `clkgen` (the routed clock generator, kind analog) | 123 s | 145 s | SIGNOFF PASS |

Every row of the specification is met, on the extracted core and the routed
clock generator where the row asks for it, at a tolerance where its figure
has converged (`doc/convergence.md`). The headline row, sfdr, reads at least
75.3 dBc (ss_cold, mismatch sample 1) over the five corners and two samples
each, at reltol 3e-5. The output common mode at the sampling instants moves
at most 0.98 mV p-p (ss_hot) with the signal, and each side's HD2 is at most
-62.99 dBc. The datasheet, `doc/datasheet.md`, gives every figure with its
limit, its worst corner and its source. The planted faults were all caught
in the same run:

| fault | configuration | caught by |
|---|---|---|
| the vcmi tap of the reference divider three units high (`vcmi_tap`) | `clear-hold` | tail_headroom |
| the tail's bias replica four times too wide (`tail_replica_wide`), which moves the model | `clear-hold` | model_sfdr |
| the early phase tapped after the lead delay, in the RTL (`lead_tap_swap`) | `clear-hold` | logic_bench |
| a sampling unit's top plate on the wrong side (`layout_unit_swap`) | `th_core` | LVS |

What is not met:

- output_cm_hold, the project's own budget row for the output common mode
  80 ns into hold, misses 5 mV at ff_hot (-7.01 mV) and ff_cold (-5.00 mV).
  The common mode is still moving at 80 ns there, and a static offset of
  the CMFB (ctrl against the bias block's vbcm replica) remains. It stays in
  `signoff/pending` with its attempts in `doc/failures.md`.
- CI's core time is over the 200 core-minute budget. A clean-clone run of
  78747df (documents, a pending reason and one script fix since the run
  above, the same figures in every row), with nothing else running on the
  machine, took 45 min 49 s and 300.9 core-minutes. The run above measured
  204.6 and a second run of 180d8b2 200.7, both beside other simulations.
  `doc/ci-time.md` gives each bench's time.
- The model's noise estimate, 172 µV at tt, is over the architecture's
  budget of 150 µV. The SNDR estimate, at least 66.1 dB, still meets the
  stretch row of 60 dB.
- The stretch row sfdr_schematic reads 103.6 dBc at reltol 3e-5, a figure
  that has not converged (it moves by 1 to 3 dB between tolerances near
  100 dB); its verdict against 70 dBc does not change.

Other documents:
- `doc/datasheet.md` is the datasheet.
- `doc/gp-report.md` gives the OTA's sizes, the GP's prediction against
  ngspice and the margin of every constraint (generated by `make gp`).
- `doc/crossings.md` gives the block benches at the crossings of the ranges
  (generated by `make crossings`, outside CI).
- `doc/design_review.rst` is the review table: every finding with its fix and
  the run that covers it.
- `doc/failures.md` lists the design failures met on the way.
- `doc/convergence.md` gives, for each bench whose figure lies within a few
  millivolts or beyond about 70 dB, its figure at the tolerance it runs at
  and at ten times tighter (generated by `make convergence`, outside CI).
- `doc/ci-time.md` gives CI's core time bench by bench, before and after the
  tolerances were tightened.
- `doc/plan-changes.md` lists where the blocks' ports depart from the plan.

## Layout of the project

| path | contents |
|---|---|
| `blocks/` | one leaf a file: `bootsw`, `sampcap`, `ota`, `cmfb`, `th_core`, `trimdac`, `bias`, `clkgen` |
| `top/` | `clear_hold.spice` (the macro above its cells, and `clear_hold_open` with its loops open) and `wireloads.spice` (estimated wiring between the undrawn cells) |
| `layout/` | `th_core.tcl` (the drawn core), `merge.py` (joins an extraction's parallel fingers), `plot.py` (the layout picture) |
| `rtl/`, `flow/` | the clock generator's RTL; its OpenROAD configuration, constraints, timing script and `run.sh` (`make flow`) |
| `model/` | the real-number SystemVerilog model, one module a block, and its record testbench |
| `benches/` | plain ngspice decks, one a bench; `common/` holds the macro's includes, the shared stimulus and the hold-loop set-up; `model/` the model's block decks; `logic/` the Icarus testbenches of the clock generator |
| `clearhold/` | product code: `spectrum.py` (SFDR), `loopgain.py` (loop gain from a time-domain injection), `trim.py` (the trim procedure), `trim_bench.py`, `model_fit.py` and `model_bench.py` (the model's fits and bench), `logic_bench.py`, `flow_report.py`, `sfdr_schematic.py`, `crossings.py`, `convergence.py` and `run_times.py` (tolerance pairs and run times), `ngsession.py`, `gp/` (OTA sizing by geometric programming), `kit.py` |
| `signoff/` | `clear-hold.toml`, `th_core.toml`, `clkgen.toml`, their locked limits files, and `pending` |
| `tests/cases/`, `tests/faults/` | the project's own tests; the planted faults |
| `doc/` | the datasheet and the documents listed above; `plots/` holds the datasheet's plots and `plots.py`, which makes them |

## Not done yet

A gain trim and the SAR converter behind this macro come later. The
output-common-mode budget row is listed in `signoff/pending` (see Results).
