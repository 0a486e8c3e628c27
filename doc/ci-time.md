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
- Per run, `python3 -m clearhold.run_times FOLDER/spec --runs` adds up the
  run's steps from the modification times of its files: each step (the
  deck's ngspice, its post, or a command bench) from its `.cmd` file, written
  when it starts, to its log (`run.log`, `post.log`, `command.log`), last
  written when it ends. A post that waits for a free core is not counted.
  Each run is one ngspice on one thread, so this is its core time on a free
  core, and more on a machine with more runs than cores. The model bench at
  tt runs its transistor record beside its fits, two at once, so its core
  time is more than its run time.

## Before

Run "before": the unchanged project (HEAD 1da632b, in a git worktree at
`/work/before`), `signoff run` with `-j 3` on each configuration one after
another, on this machine while two other workers ran their own simulations
(often more runs than cores, so the times below are longer than on a free
machine). Wall times: clear-hold 4,064 s, th_core 91 s, clkgen 44 s. The
figures of this run are of the old circuit and the old tolerance; only its
times are used here. Three of its ten sfdr posts failed on a missing `scipy`
(`doc/failures.md`); their ngspice runs had finished, so the times stand.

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
| refs | ss_cold, 1e-4 | 72 | 56 | -22 % | kick_vcmo_mv 1.9112 and 1.9111, kick_vcmi_mv 0.1532 and 0.1518 | yes |
| clkgen | tt, 1e-3 | 41 | 38 | -7 % | every printed figure the same | yes, after the CI run of 6eef801 |
| bootsw | tt, 1e-3 | 34 | 31 | -10 % | every printed figure the same | yes, after the CI run of 6eef801 |

A first trial of the transistor record compared KLU with KLU (380 and 366 s,
see `doc/failures.md`): two like runs side by side differ by about 4 %.

## After: the CI run

Run "CI run of 6eef801": `.ci/run` on a clean clone of commit 6eef801 with an
empty HOME, on this machine while two other workers still ran simulations
beside it (about two to four ngspice runs at a time, on top of CI's own).
It exited 0 and printed `CI elapsed: 42 min 11 s` and `CI core time: 204 min
34 s (204.6 core-minutes)`, over the 200 core-minute budget by 2 %. signoff's
own core time was 11,662 s for clear-hold, 277 s for th_core and 145 s for
clkgen; the rest is the build, the tests, apt and pip. The per-bench seconds
below come from the run folders (`python3 -m clearhold.run_times`), by
modification time, so they hold the waiting of a loaded machine and add up
to more than the core time.

| configuration | bench | runs | before (s) | after (s) |
|---|---|---|---|---|
| clear-hold | sfdr | 10 | 1,570 | 4,974 |
| clear-hold | trim | 30 | 3,349 | 4,334 |
| clear-hold | model | 5 | 2,925 | 1,951 |
| clear-hold | cmloop | 5 | 989 | 1,286 |
| clear-hold | bootsw | 15 (5 before) | 195 | 802 |
| clear-hold | loop | 5 | 719 | 783 |
| clear-hold | startup | 5 | 340 | 654 |
| clear-hold | refs (new) | 5 | — | 422 |
| clear-hold | sfdr_schematic | 1 | 130 | 406 |
| clear-hold | settling | 5 | 303 | 373 |
| clear-hold | clkgen | 5 | 214 | 360 |
| clear-hold | logic | 1 | 239 | 324 |
| clear-hold | dac | 20 | 51 | 88 |
| clear-hold | power | 1 | 35 | 77 |
| clear-hold | bias | 5 before, 1 after | 267 | 42 |
| clear-hold | vcmobuf (new) | 5 | — | 6 |
| clear-hold | ota_dc | 5 | 3 | 5 |
| clear-hold | all | | 11,328 | 16,886 |
| th_core | settling | 3 | 215 | 576 |
| clkgen | clkgen | 3 | 124 | 359 |

The CI run in this session's sfdr_schematic ran at reltol 3e-5; a later
change of its tolerance to 3e-6 (below) is not in that commit. The machine's
load makes these per-run figures uncertain by tens of percent; the core time
that `.ci/run` prints is the figure that decides, and it must be measured
again on a machine with nothing else running.

A second run, "CI run of 180d8b2" (docs and a script fix on top of 6eef801,
the same figures in every row), with one other worker running two
simulations beside part of it: 34 min 22 s and 200.7 core-minutes; signoff's
core time 11,392 s for clear-hold, 283 s for th_core, 162 s for clkgen.

A third run, "CI run of 78747df" (documents only on top of 180d8b2, the
same figures in every row), on this machine with nothing else running: it
exited 0 and printed `CI elapsed: 45 min 49 s` and `CI core time: 300 min
53 s (300.9 core-minutes)`, half as much again as the budget. signoff's
core time was 17,242 s for clear-hold (2,576 s wall), 447 s for th_core and
167 s for clkgen. Its per-bench seconds
(`python3 -m clearhold.run_times build/signoff/clear-hold/spec`) add up to
17,140 s, within 2 % of the run of 6eef801 above, while signoff's core time
of clear-hold grew from 11,662 to 17,242 s. The cause of that difference was
not found.

| bench | runs | seconds, all runs | longest run (s) |
|---|---|---|---|
| sfdr | 10 | 4,745 | 538 |
| trim | 30 | 3,403 | 141 |
| model | 5 | 2,251 | 704 |
| cmloop | 5 | 1,802 | 416 |
| loop | 5 | 847 | 195 |
| startup | 5 | 807 | 192 |
| refs | 5 | 805 | 181 |
| bootsw | 15 | 672 | 50 |
| settling | 5 | 537 | 124 |
| sfdr_schematic | 1 | 476 | 476 |
| logic | 1 | 344 | 344 |
| clkgen | 5 | 261 | 58 |
| dac | 20 | 74 | 8 |
| power | 1 | 73 | 73 |
| bias | 1 | 34 | 34 |
| vcmobuf | 5 | 5 | 1 |
| ota_dc | 5 | 4 | 1 |
| all | 125 | 17,140 | |

## After: estimate, bench by bench

Made before the CI run of 6eef801, and kept beside it. Each bench's time of
the "before" run is scaled by the cost of its new tolerance and by its KLU
trial above. The tolerance factors come from runs of this session on the
same loaded machine: sfdr, 145 s a run at 1e-3 in "before" against 284-288 s
at 3e-5 with KLU (`make convergence` 22:23, `build/conv/sfdr_ss_cold_3e-5`);
sfdr_schematic, 130 s against 249 s at 3e-5 with KLU (`make convergence`
22:39); settling, 68 s at 1e-3 against 88 s at 1e-4 side by side
(`python3 -m clearhold.convergence settling --at 1e-3`, 19:54); startup and
power, one decade taken as startup's measured 1e-4 to 1e-5 (105 and 182 s
side by side, `make convergence` 20:17), 1.7.

| configuration | bench | before (s) | tolerance | KLU | after (s) |
|---|---|---|---|---|---|
| clear-hold | sfdr | 1,570 | 1e-3 to 3e-5 | in the measured 284-288 s | 3,093 |
| clear-hold | trim | 3,349 | 1e-3 kept | x0.76 | 2,545 |
| clear-hold | model | 2,925 | record 1e-5 and fits 1e-4 kept | tt x0.78, the others x0.80 | 2,320 |
| clear-hold | cmloop | 989 | 1e-3 kept | x0.76 | 752 |
| clear-hold | loop | 719 | 1e-3 kept | x0.80 | 575 |
| clear-hold | startup | 340 | 1e-3 to 1e-4 (another designer), x1.7 | x0.77 | 445 |
| clear-hold | sfdr_schematic | 130 | 1e-3 to 3e-5 | in the measured 249 s | 249 |
| clear-hold | settling | 303 | 1e-3 to 1e-4, x1.29 | x0.85 | 332 |
| clear-hold | refs (new, another designer) | — | 1e-4 | x0.78 | 281 (5 x 72 s) |
| clear-hold | bias (changed by another designer) | 267 | not timed again | no | 267 |
| clear-hold | logic | 239 | fits 1e-4 kept | x0.80 | 191 |
| clear-hold | clkgen | 214 | 1e-3 | x0.93 | 199 |
| clear-hold | bootsw | 195 | 1e-3 | x0.90 | 176 |
| clear-hold | dac | 51 | 1e-3 | no (AC runs) | 51 |
| clear-hold | power | 35 | 1e-3 to 1e-4 (another designer), x1.7 | x0.74 | 44 |
| clear-hold | ota_dc, flow | 3 | — | no (AC runs) | 3 |
| clear-hold | all | 11,328 | | | 11,523 (x1.02) |
| th_core | settling | 215 | 1e-3 to 1e-4 | x0.85 | 236 |
| clkgen | clkgen | 124 | 1e-3 | x0.93 | 115 |
| faults | two logic runs, make flow, ota_dc | about 520 | | logic x0.80 | about 425 |
| all of signoff | | about 12,190 | | | about 12,300 (x1.01) |

Applied to CI's 189 core-minutes of 2026-12-25 this gives about 191
core-minutes. The CI run of 6eef801 measured 204.6 instead, with other
simulations beside it, two benches grown (bootsw from 5 runs to 15, a vcmo
buffer bench added), and refs, clkgen and bootsw still without KLU. The
KLU trials of clkgen and bootsw (`python3 -m clearhold.convergence --klu
clkgen tt` and `bootsw tt`, the same figures to every printed digit) had
first been left out as within twice the spread of two like runs. After that
run KLU was put in all three decks: on that run's 422 s of refs and 1,521 s
of clkgen and bootsw runs it takes about 220 s, about 4 core-minutes, so
about 201 on that loaded machine, still at the limit. Without KLU the same
tolerances would cost about 245 core-minutes
by this estimate; sfdr at 1e-5 (421-429 s a run with KLU, `make
convergence` 20:57), the first converged decade, about 217.

The order of the runs does not follow the `[[bench]]` entries: signoff
starts a configuration's runs in the order of its `[[spec]]` rows, those of
the locked limits file first (the "before" run started sfdr, settling, loop,
ota_dc, trim, power and model in that order, while the bench entries list
sfdr_schematic second and cmloop fifth). The bench entries were therefore
left in their order; the locked rows already start sfdr first, and the
model bench, the longest single run (tt), starts after the trim's thirty.
