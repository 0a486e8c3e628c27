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

| bench | corner | sample | reltol | figure | value | at reltol/10 | difference | bound | verdict | run | run folders |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sfdr | ss_cold | 1 | 1e-5 | sfdr_dbc | 74.624 | 74.629 | +0.0055 | 0.5 | converged | `make convergence` 2026-12-25 20:57 | `build/conv/sfdr_ss_cold_1e-5/spec/sfdr/ss_cold_sample_1` and `build/conv/sfdr_ss_cold_1e-6/spec/sfdr/ss_cold_sample_1` |
| sfdr | ss_cold | 2 | 1e-5 | sfdr_dbc | 75.744 | 75.742 | -0.0026 | 0.5 | converged | `make convergence` 2026-12-25 20:57 | `build/conv/sfdr_ss_cold_1e-5/spec/sfdr/ss_cold_sample_2` and `build/conv/sfdr_ss_cold_1e-6/spec/sfdr/ss_cold_sample_2` |
| sfdr_schematic | tt | nominal | 1e-4 | sfdr_dbc | 97.197 | 100 | +2.81 | 0.5 | NOT converged | `make convergence` 2026-12-25 21:19 | `build/conv/sfdr_schematic_tt_1e-4/spec/sfdr_schematic/tt` and `build/conv/sfdr_schematic_tt_1e-5/spec/sfdr_schematic/tt` |
| settling | ss_cold | | | | | | | | FAILED: signoff sim signoff/clear-hold.toml settling --corner ss_cold -j 1 --out build/conv/settling_ss_cold_1e-4 exited 1: row output_cm_hold, not measured: cm_error_mv is 0.11025 against at most 5 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["cm_error_mv"]; see /work/main/build/conv/settling_ss_cold_1e-4.log | `make convergence` 2026-12-25 21:55 | |
| loop | tt | nominal | 1e-3 | pm_deg | 84.26 | 84.2 | -0.06 | 0.5 | converged | `make convergence` 2026-12-25 21:55 | `build/conv/loop_tt_1e-3/spec/loop/tt` and `build/conv/loop_tt_1e-4/spec/loop/tt` |
| cmloop | ss_hot | nominal | 1e-3 | pm_deg | 100.9 | 100.9 | +0 | 0.5 | converged | `make convergence` 2026-12-25 21:58 | `build/conv/cmloop_ss_hot_1e-3/spec/cmloop/ss_hot` and `build/conv/cmloop_ss_hot_1e-4/spec/cmloop/ss_hot` |
| startup | ss_cold | nominal | 1e-4 | cycles | 23 | 23 | +0 | 0 | converged | `make convergence` 2026-12-25 22:02 | `build/conv/startup_ss_cold_1e-4/spec/startup/ss_cold` and `build/conv/startup_ss_cold_1e-5/spec/startup/ss_cold` |
| refs | ss_cold | nominal | 1e-4 | kick_vcmo_mv | 1.8479 | 1.8521 | +0.0042 | 0.05 | converged | `make convergence` 2026-12-25 22:06 | `build/conv/refs_ss_cold_1e-4/spec/refs/ss_cold` and `build/conv/refs_ss_cold_1e-5/spec/refs/ss_cold` |
| refs | ss_cold | nominal | 1e-4 | kick_vcmi_mv | 0.4178 | 0.3912 | -0.0266 | 0.05 | converged | `make convergence` 2026-12-25 22:06 | `build/conv/refs_ss_cold_1e-4/spec/refs/ss_cold` and `build/conv/refs_ss_cold_1e-5/spec/refs/ss_cold` |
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
| model | tt | nominal | 1e-5 | sfdr_transistor_dbc | 103.32 | 103.5 | +0.179 | 1 | converged | `make convergence` 2026-12-25 21:26 | `build/conv/model_tt_1e-5/spec/model/tt` and `build/conv/model_tt_1e-6/spec/model/tt` |
| model | tt | nominal | 1e-5 | sfdr_gap_db | 0.22093 | 0.1044 | -0.117 | 0.3 | converged | `make convergence` 2026-12-25 21:26 | `build/conv/model_tt_1e-5/spec/model/tt` and `build/conv/model_tt_1e-6/spec/model/tt` |
