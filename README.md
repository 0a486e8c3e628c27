# clear-hold

clear-hold is a differential bootstrapped track-and-hold macro on SKY130
(nfet_01v8 and pfet_01v8 at 1.62–1.98 V, −40 to 125 C). It drives the 10-bit SAR
converter of a microcontroller at 5 MS/s: a 1.2 Vppd input through a 50 Ω
source is tracked while the clock is high and held, flipped around its sampling
capacitors, into 2 pF per side while it is low. A 5-bit sign-magnitude current
DAC at the OTA's folding nodes trims the output offset in production; the tester
procedure that sets it ships with the macro (`clearhold/trim.py`).

## Block diagram

```
                 clk ──► clkgen ──► p1 p1b p1e p1eb p2 p2b      (non-overlapping, p1e early)
                iref ──► bias ────► vbp vbpc vbnc vbn vbcm ─► OTA, CMFB
                          │   └───► vbd ─► trimdac ◄── t4 t3 t2 t1 t0 (static pins)
                          └───────► vcmo = vdd/2, vcmi = 0.28 vdd   │ foldp/foldn
  th_core (one side; the other mirrors it)                          ▼
            50 Ω                p1: track                 p2: hold
  vinp ─/\/\─ bootsw(p1) ── a_p ─┤ Cs 1 pF ├─ x_p ────────── OTA in(−)   folded cascode,
                               │    (MIM)     │                │          PMOS input
                               └─ bootsw(p2) ─┼──── outp ◄─── OTA out(+) ─┬─ 2 pF (next stage)
                                              │                           ├─ CMFB (switched-C, ctrl)
                        NMOS (p1e) to vcmi ───┘     outp ═ bootsw(p1) ═ outn (reset in track)
```

Every switch whose channel sits mid-rail is a constant-Vgs bootstrapped switch
(`blocks/bootsw.spice`); the sampling instant is the fall of p1e (bottom-plate
sampling); the held output is the sampled input, independent of the capacitors'
matching, plus the OTA's offset over β, which the trim removes.

## Results

RESULTS_TABLE

Every figure above was made by the run named beside it; nothing in this table
was simulated on extracted layout (the core is not drawn yet) or over mismatch
except the trim rows. The full record of each run is `build/signoff/` after the
commands below.

## The two commands

Set up and run the main job (the sfdr bench at tt on the whole macro at
transistor level; prints sfdr_dbc, sndr_db, thd_dbc, hd2_dbc, hd3_dbc):

    make setup sfdr

Pass the tests (what `.ci/run` calls: the GP sizing, the generated cells, the
project's tests in `tests/cases/`, then `signoff run` on each configuration in
`signoff/`, whole):

    make check

## Tools that the project needs

- **signoff** (installed on this machine, `signoff help`): the sign-off check.
  It runs the project's benches at the specification's corners with fixed-seed
  mismatch and holds each figure to the locked limits. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
  is on the pending list `signoff/pending`, which CI prints.
- ngspice 45, the SKY130 kit at `$PDK_ROOT` (device models, cap_mim_m3_1,
  res_high_po and the sky130_fd_sc_hd transistor netlists), Python 3 with numpy,
  scipy, pytest and matplotlib (`requirements.txt`).

## Layout of the project

| path | what |
|---|---|
| `blocks/` | one leaf a file: `bootsw`, `sampcap`, `ota`, `cmfb`, `th_core`, `trimdac`, `bias`, `clkgen` (and `sc_hd_cells.spice`, generated from the kit by `clearhold/sc_cells.py`) |
| `top/` | `clear_hold.spice` (the macro above its cells) and `wireloads.spice` (estimated wiring) |
| `benches/` | plain ngspice decks, one a bench; `common/` holds the hold-phase AC set-up |
| `clearhold/` | product code: `spectrum.py` (SFDR), `trim.py` (trim procedure), `trim_bench.py`, `ngsession.py`, `gp/` (OTA sizing by geometric programming), `kit.py` |
| `signoff/` | `clear-hold.toml` (cells and benches), the locked `clear-hold.limits.toml`, `pending` |
| `docs/` | `review.md` (the project's review table), `failures.md`, `gp-report.md` (generated) |
| `tests/cases/` | the project's own tests |
