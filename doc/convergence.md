# Convergence

Each bench whose figure lies within a few millivolts of its limit or beyond
about 70 dB, at its worst corner and sample, at the tolerance that it runs
at in CI and at ten times tighter. A figure has converged where the two
differ by no more than the bound. `make convergence` remakes this table
(`clearhold/convergence.py`; `python3 -m clearhold.convergence BENCH`
remakes one bench's rows). Each pair is two `signoff sim` runs: the bench
as CI runs it, and the same bench on a configuration under
`build/conv/configs/` with only its reltol changed. Two single runs go side
by side; a pair with samples, and the model bench, go one after the other
with `-j 2`. The run column says when each pair was started.

The pairs were run while other parts of the circuit were still being
changed. Each pair's two runs started together on one circuit, but not
always on the one committed: the startup pair at ss_cold (23 periods) ran
with a common-mode servo on vbcm that was not kept, and the CI run of
6eef801 reads 7 periods at every corner; the settling pair ran before the
vcmo buffer's last compensation change. Run `make convergence` again to
remake every pair on the committed circuit.

| bench | corner | sample | reltol | figure | value | at reltol/10 | difference | bound | verdict | run | run folders |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sfdr | ss_cold | 1 | 3e-5 | sfdr_dbc | 74.66 | 74.635 | -0.0252 | 0.5 | converged | `make convergence` 2026-12-25 22:23 | `build/conv/sfdr_ss_cold_3e-5/spec/sfdr/ss_cold_sample_1` and `build/conv/sfdr_ss_cold_3e-6/spec/sfdr/ss_cold_sample_1` |
| sfdr | ss_cold | 2 | 3e-5 | sfdr_dbc | 75.671 | 75.743 | +0.0725 | 0.5 | converged | `make convergence` 2026-12-25 22:23 | `build/conv/sfdr_ss_cold_3e-5/spec/sfdr/ss_cold_sample_2` and `build/conv/sfdr_ss_cold_3e-6/spec/sfdr/ss_cold_sample_2` |
| sfdr | 3e-5 | yes | `benches/sfdr.sp` | 1e-4 against 1e-5 at ss_cold (`make convergence` 20:02): sample 1 76.09 and 76.89 dBc (+0.80 dB, not converged), sample 2 76.01 and 76.27 dBc; 1e-5 against 1e-6 (`make convergence` 20:57): 74.624 and 74.629 dBc, 75.744 and 75.742 dBc (converged); 3e-5 against 3e-6 in the table, at two thirds of the time of 1e-5 |
| sfdr_schematic | tt | nominal | 1e-5 | sfdr_dbc | 99.95 | 102.3 | +2.35 | 0.5 | NOT converged | `make convergence` 2026-12-25 22:51 | `build/conv/sfdr_schematic_tt_1e-5/spec/sfdr_schematic/tt` and `build/conv/sfdr_schematic_tt_1e-6/spec/sfdr_schematic/tt` |
| settling | ss_cold | | | | | | | | FAILED: signoff sim signoff/clear-hold.toml settling --corner ss_cold -j 1 --out build/conv/settling_ss_cold_1e-4 exited 1: row output_cm_hold, not measured: cm_error_mv is 0.11025 against at most 5 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["cm_error_mv"]; see /work/main/build/conv/settling_ss_cold_1e-4.log | `make convergence` 2026-12-25 21:55 | |
| settling | 1e-4 | yes | `benches/settling.sp` | the table's pair failed (see `doc/failures.md`: output_cm_hold not judged); its figures, in `settling_ss_cold_1e-4` and `settling_ss_cold_1e-5`, read error 0.0045 and 0.0048 mV and common mode 0.110 and 0.119 mV. 1e-3 against 1e-4 at ss_cold (`python3 -m clearhold.convergence settling --at 1e-3` 19:54, `try_settling_ss_cold_1e-3`): error_mv 0.0022 both, cm_error_mv 0.773 and 0.839 mV (+0.066, not converged). On the circuit of 19:47, before the bias and CMFB changes, 1e-4 against 1e-5 read 0.299 and 0.346 mV and 7.63 and 7.82 mV (not converged); the same pair on the circuit of 19:51 read 0.0022 and 0.0031 mV and 0.839 and 0.843 mV |
| loop | tt | nominal | 1e-3 | pm_deg | 84.26 | 84.2 | -0.06 | 0.5 | converged | `make convergence` 2026-12-25 21:55 | `build/conv/loop_tt_1e-3/spec/loop/tt` and `build/conv/loop_tt_1e-4/spec/loop/tt` |
| cmloop | ss_hot | nominal | 1e-3 | pm_deg | 100.9 | 100.9 | +0 | 0.5 | converged | `make convergence` 2026-12-25 21:58 | `build/conv/cmloop_ss_hot_1e-3/spec/cmloop/ss_hot` and `build/conv/cmloop_ss_hot_1e-4/spec/cmloop/ss_hot` |
| startup | ss_cold | nominal | 1e-4 | cycles | 23 | 23 | +0 | 0 | converged | `make convergence` 2026-12-25 22:02 | `build/conv/startup_ss_cold_1e-4/spec/startup/ss_cold` and `build/conv/startup_ss_cold_1e-5/spec/startup/ss_cold` |
| startup | 1e-4 (set by another designer) | yes | `benches/startup.sp` | the table (23 periods at ss_cold, over the row's 20: the start-up is the other designers'); 1e-3 not paired |
| refs | ss_cold | nominal | 1e-4 | kick_vcmo_mv | 1.8479 | 1.8521 | +0.0042 | 0.05 | converged | `make convergence` 2026-12-25 22:06 | `build/conv/refs_ss_cold_1e-4/spec/refs/ss_cold` and `build/conv/refs_ss_cold_1e-5/spec/refs/ss_cold` |
| refs | ss_cold | nominal | 1e-4 | kick_vcmi_mv | 0.4178 | 0.3912 | -0.0266 | 0.05 | converged | `make convergence` 2026-12-25 22:06 | `build/conv/refs_ss_cold_1e-4/spec/refs/ss_cold` and `build/conv/refs_ss_cold_1e-5/spec/refs/ss_cold` |
| refs | 1e-4 (set by another designer) | no | `benches/refs.sp` | the table; 1e-3 not paired |
| trim | ff_cold | 1 | 1e-3 | offset_mv | 0.11724 | 0.098463 | -0.0188 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_1` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_1` |
| trim | ff_cold | 1 | 1e-3 | step_mv | 0.74833 | 0.74832 | -1e-05 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_1` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_1` |
| trim | ff_cold | 2 | 1e-3 | offset_mv | -0.25972 | -0.25033 | +0.00939 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_2` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_2` |
| trim | ff_cold | 2 | 1e-3 | step_mv | 0.77827 | 0.77766 | -0.00061 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_2` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_2` |
| trim | ff_cold | 3 | 1e-3 | offset_mv | -0.11826 | -0.11534 | +0.00292 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_3` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_3` |
| trim | ff_cold | 3 | 1e-3 | step_mv | 0.76966 | 0.76963 | -3e-05 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_3` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_3` |
| trim | ff_cold | 4 | 1e-3 | offset_mv | -0.18481 | -0.18102 | +0.00379 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_4` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_4` |
| trim | ff_cold | 4 | 1e-3 | step_mv | 0.72489 | 0.7251 | +0.00021 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_4` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_4` |
| trim | ff_cold | 5 | 1e-3 | offset_mv | -0.039346 | -0.028602 | +0.0107 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_5` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_5` |
| trim | ff_cold | 5 | 1e-3 | step_mv | 0.7439 | 0.74401 | +0.00011 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_5` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_5` |
| trim | ff_cold | 6 | 1e-3 | offset_mv | 0.1269 | 0.14033 | +0.0134 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_6` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_6` |
| trim | ff_cold | 6 | 1e-3 | step_mv | 0.79283 | 0.79288 | +5e-05 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_6` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_6` |
| trim | ff_cold | 7 | 1e-3 | offset_mv | -0.20667 | -0.19757 | +0.0091 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_7` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_7` |
| trim | ff_cold | 7 | 1e-3 | step_mv | 0.7743 | 0.77425 | -5e-05 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_7` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_7` |
| trim | ff_cold | 8 | 1e-3 | offset_mv | -0.16445 | -0.15445 | +0.01 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_8` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_8` |
| trim | ff_cold | 8 | 1e-3 | step_mv | 0.79032 | 0.79029 | -3e-05 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_8` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_8` |
| trim | ff_cold | 9 | 1e-3 | offset_mv | 0.054433 | 0.060669 | +0.00624 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_9` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_9` |
| trim | ff_cold | 9 | 1e-3 | step_mv | 0.77593 | 0.77604 | +0.00011 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_9` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_9` |
| trim | ff_cold | 10 | 1e-3 | offset_mv | 0.21845 | 0.23277 | +0.0143 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_10` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_10` |
| trim | ff_cold | 10 | 1e-3 | step_mv | 0.73332 | 0.73311 | -0.00021 | 0.02 | converged | `make convergence` 2026-12-25 22:08 | `build/conv/trim_ff_cold_1e-3/spec/trim/ff_cold_temp_27_vdd_1.8_sample_10` and `build/conv/trim_ff_cold_1e-4/spec/trim/ff_cold_temp_27_vdd_1.8_sample_10` |
| trim | 1e-3 | yes | `RELTOL`, `KLU` in `clearhold/trim_bench.py` | the table, all ten samples at ff_cold; the largest offset difference, 0.019 mV (sample 1), is near the 0.02 mV bound |
| model | tt | nominal | 1e-5 | sfdr_transistor_dbc | 103.32 | 103.5 | +0.179 | 1 | converged | `make convergence` 2026-12-25 21:26 | `build/conv/model_tt_1e-5/spec/model/tt` and `build/conv/model_tt_1e-6/spec/model/tt` |
| model | tt | nominal | 1e-5 | sfdr_gap_db | 0.22093 | 0.1044 | -0.117 | 0.3 | converged | `make convergence` 2026-12-25 21:26 | `build/conv/model_tt_1e-5/spec/model/tt` and `build/conv/model_tt_1e-6/spec/model/tt` |
| model, transistor record | 1e-5 | from `sfdr.sp` | `TRANSISTOR_RELTOL` in `clearhold/model_bench.py` (it replaces the deck's line) | the table (1e-5 against 1e-6); a looser record was not paired |
| model and logic, staircase fits | 1e-4 (unchanged) | yes | `benches/model/transfer.sp`; `KLU` in `clearhold/model_fit.py` | not paired |
| loop, cmloop | 1e-3 | yes | `benches/loop.sp`, `benches/cmloop.sp` | the table |
| power | 1e-4 (set by another designer) | yes | `benches/power.sp` | not paired: its figure is an average current, not within millivolts of a limit |

## Bounds

The bound of each figure was set before its first pair: 0.5 dB for an
SFDR near its limit; 1 dB for the transistor record's SFDR near 100 dBc and
0.3 dB for the model's gap to it (limit 3 dB); 0.5° for a phase margin;
0.02 mV for the differential settling error and the trim's offset and step;
0.05 mV for a common-mode or reference error; none for counted periods.

## Tolerance per bench

| bench | reltol | KLU | set in | pairs on the way (run folders under `build/conv/`) |
|---|---|---|---|---|
| sfdr | 3e-5 | yes | `benches/sfdr.sp` | 1e-4 against 1e-5 at ss_cold (`make convergence` 20:02): sample 1 76.09 and 76.89 dBc (+0.80 dB, not converged), sample 2 76.01 and 76.27 dBc; 1e-5 against 1e-6 (`make convergence` 20:57): 74.624 and 74.629 dBc, 75.744 and 75.742 dBc (converged); 3e-5 against 3e-6 in the table, at two thirds of the time of 1e-5 |
| sfdr_schematic | 3e-5 in the CI run of 6eef801 (3e-6 proposed, not yet run in CI) | from `sfdr.sp` | `RELTOL` in `clearhold/sfdr_schematic.py` | at tt (`make convergence`): 1e-4 against 1e-5 at 21:19, 97.20 and 100.0 dBc (+2.8 dB); 3e-5 against 3e-6 at 22:39, 103.58 and 102.41 dBc (-1.17 dB); 1e-5 against 1e-6 at 22:51, 99.95 and 102.3 dBc (+2.35 dB): none converged; 3e-6 against 3e-7 in the table. Its spurs lie near -100 dBc, about 6 µV on the held output |
| model, transistor record | 1e-5 | from `sfdr.sp` | `TRANSISTOR_RELTOL` in `clearhold/model_bench.py` (it replaces the deck's line) | the table (1e-5 against 1e-6); a looser record was not paired |
| model and logic, staircase fits | 1e-4 (unchanged) | yes | `benches/model/transfer.sp`; `KLU` in `clearhold/model_fit.py` | not paired |
| settling | 1e-4 | yes | `benches/settling.sp` | the table's pair failed (see `doc/failures.md`: output_cm_hold not judged); its figures, in `settling_ss_cold_1e-4` and `settling_ss_cold_1e-5`, read error 0.0045 and 0.0048 mV and common mode 0.110 and 0.119 mV. 1e-3 against 1e-4 at ss_cold (`python3 -m clearhold.convergence settling --at 1e-3` 19:54, `try_settling_ss_cold_1e-3`): error_mv 0.0022 both, cm_error_mv 0.773 and 0.839 mV (+0.066, not converged). On the circuit of 19:47, before the bias and CMFB changes, 1e-4 against 1e-5 read 0.299 and 0.346 mV and 7.63 and 7.82 mV (not converged); the same pair on the circuit of 19:51 read 0.0022 and 0.0031 mV and 0.839 and 0.843 mV |
| loop, cmloop | 1e-3 | yes | `benches/loop.sp`, `benches/cmloop.sp` | the table |
| startup | 1e-4 (set by another designer) | yes | `benches/startup.sp` | the table (23 periods at ss_cold, over the row's 20: the start-up is the other designers'); 1e-3 not paired |
| refs | 1e-4 (set by another designer) | yes | `benches/refs.sp` | the table; 1e-3 not paired |
| trim | 1e-3 | yes | `RELTOL`, `KLU` in `clearhold/trim_bench.py` | the table, all ten samples at ff_cold; the largest offset difference, 0.019 mV (sample 1), is near the 0.02 mV bound |
| power | 1e-4 (set by another designer) | yes | `benches/power.sp` | not paired: its figure is an average current, not within millivolts of a limit |

Not run: the whole `signoff run` and `.ci/run` at these tolerances. The
worst corners are fixed in `clearhold/convergence.py` (`PAIRS`): ss_cold for
sfdr, settling, startup and refs, tt for loop, sfdr_schematic and the model,
ss_hot for cmloop and ff_cold for trim, from the CI run of 2026-12-25, G15
and the other designers' runs of the day; no bench was run at every corner
at its new tolerance here, so a corner that has become the worst on the
changed circuit would not show in this table.
