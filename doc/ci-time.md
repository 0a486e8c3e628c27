# CI time

CI must stay within 200 core-minutes (about 30 minutes on 8 cores, 100 on a
machine of 2) without easing a row or a sample.

## How it is measured

- `.ci/run` ends with `== CI elapsed` (wall time) and `== CI core time`:
  user + sys of its shell and of everything that it ran (apt, pip,
  `make check`), read with bash's `times` builtin once `make check` has
  returned. A process's time is counted once its parent has waited for it,
  which every step of `make check` and signoff does.
- `make signoff` prints each configuration's wall time and core time (the
  `times` of the subshell that runs that `signoff run`).
- Per run, `python3 -m clearhold.run_times FOLDER/spec --runs` takes the time
  from the modification times of the run folder's files: `run.sp` (or
  `command.log.cmd` of a command bench) is written when the run starts, and
  the last of `run.log`, `post.log` and `command.log` when it ends. Each run
  is one ngspice on one thread, so this is its core time on a free core, and
  more on a machine with more runs than cores. The model bench at tt runs its
  transistor record beside its fits, two at once, so its core time is more
  than its run time.

## Before

Run "before": the unchanged project (HEAD 1da632b, in a git worktree at
`/work/before`), `signoff run` with `-j 3` on each configuration one after
another, on this machine while two other workers ran their own simulations
(often more runs than cores, so the times below are longer than on a free
machine). Wall times: clear-hold 4,064 s, th_core 91 s, clkgen 44 s. The
figures of this run are of the old circuit and the old tolerance; only its
times are used here. Three of its ten sfdr posts failed on a missing `scipy`
(see below); their ngspice runs had finished, so the times stand.

The last CI run (CI run 2026-12-25, README) measured 189 core-minutes in all.

Per bench, from `python3 -m clearhold.run_times /work/before/build/signoff/NAME/spec`
(seconds of all runs added up, this machine loaded):

| configuration | bench | runs | seconds | reltol |
|---|---|---|---|---|
| clear-hold | trim | 30 | 3,349 | 1e-3 |
| clear-hold | model | 5 | 2,925 (tt 998, the others 415-543) | fits 1e-4, transistor record 1e-5 |
| clear-hold | sfdr | 10 | 1,570 (143-201 a run) | 1e-3 |
| clear-hold | cmloop | 5 | 989 | 1e-3 |
| clear-hold | loop | 5 | 719 | 1e-3 |
| clear-hold | startup | 5 | 340 | 1e-3 |
| clear-hold | settling | 5 | 303 | 1e-3 |
| clear-hold | bias | 5 | 267 | 1e-3 |
| clear-hold | logic | 1 | 239 | fits 1e-4 |
| clear-hold | clkgen | 5 | 214 | 1e-3 |
| clear-hold | bootsw | 5 | 195 | 1e-3 |
| clear-hold | sfdr_schematic | 1 | 130 | 1e-3 |
| clear-hold | dac | 20 | 51 | 1e-3 |
| clear-hold | power | 1 | 35 | 1e-3 |
| clear-hold | ota_dc | 5 | 3 | 1e-3 |
| clear-hold | flow | 1 | 0 | — |
| clear-hold | all | 109 | 11,328 | |
| th_core | settling | 3 | 215 | 1e-3 |
| clkgen | clkgen | 3 | 124 | 1e-3 |

The three faults of clear-hold took 266 s (wall, from its log), th_core's
6 s. Neither the build (`make all`) nor the tests were timed in this run.

## KLU

Each deck was run twice side by side, one nominal run each (no mismatch
sample: `signoff sim` takes no single sample), the same but for
`.options klu`, with `python3 -m clearhold.convergence --klu BENCH CORNER
[--reltol R]`; times as above; run folders `build/conv/klu_NAME_plain` and
`build/conv/klu_NAME_klu`. KLU was kept where it was faster and moved the
figure by less than the convergence bound. It is never used on `.noise`
(`benches/model/noise.sp`, the ota_dc and dac decks' AC runs keep the
default solver).

| deck | corner, reltol | plain (s) | KLU (s) | change | figure, plain and KLU | kept |
|---|---|---|---|---|---|---|
| sfdr | ss_cold, 1e-5 | 474 | 371 | -22 % | sfdr_dbc 75.7956 and 75.7974 (+0.002 dB) | yes |
| sfdr as the model's transistor record | tt, 1e-5 | 512 | 394 | -23 % | sfdr_dbc 103.034 and 103.144 (+0.11 dB; the record moves 0.18 dB from 1e-5 to 1e-6) | yes (from `sfdr.sp`) |
| settling | ss_cold, 1e-4 | 84 | 71 | -15 % | error_mv 0.0060 and 0.0062, cm_error_mv 1.9259 and 1.9255 | yes |
| trim session | ff_cold, 1e-3 | 91 | 69 | -24 % | offset_mv +0.0036354 and +0.0036355, step_mv 0.75478 both, same code and 38 periods | yes |
| loop | tt, 1e-3 | 141 | 112 | -20 % | pm_deg 82.54 both | yes |
| cmloop | ss_hot, 1e-3 | 211 | 160 | -24 % | pm_deg 93.47 both | yes |
| startup | ss_cold, 1e-4 | 112 | 87 | -23 % | cycles 29 both | yes |
| power | tt, 1e-4 | 60 | 45 | -26 % | power_mw 0.729114 and 0.729119 | yes |
| model's staircase fits (`transfer.sp`) | ss_cold, 1e-4 | 249 | 200 | -20 % | every fitted parameter within 1e-8 (a3), model sfdr_dbc 75.1953 both | yes |

A first trial of the transistor record compared KLU with KLU (380 and 366 s,
see `doc/failures.md`): two like runs side by side differ by about 4 %.
