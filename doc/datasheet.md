# clear-hold datasheet

clear-hold is a differential track-and-hold macro for SKY130 (nfet_01v8 and
pfet_01v8). It drives the 10-bit SAR converter of a microcontroller at
5 MS/s. The input, 1.2 Vppd about vdd/2 from a 50 Ω source, is tracked while
the clock is high and held while it is low. The held output drives 2 pF per
side. A 5-bit trim DAC removes the output offset in production, and the
tester procedure that sets it is part of the macro.

## Features

- Bottom-plate sampling on 1 pF MIM capacitors, flip-around hold, so the
  held value does not depend on capacitor matching
- Constant-Vgs bootstrapped switches on every mid-rail node
- Folded-cascode OTA with switched-capacitor common-mode feedback, which
  holds the output common mode at vdd/2 in track and in hold
- Non-overlapping clock generator with an early phase, from
  sky130_fd_sc_hd cells, placed and routed by the kit's stock flow
- Sign-magnitude offset trim, ±15 steps
- 1.62 to 1.98 V, −40 to 125 C

## Pins

| pin | direction | function |
|---|---|---|
| `vinp`, `vinn` | analog in | differential input, 1.2 Vppd about vdd/2 |
| `outp`, `outn` | analog out | held differential output, common mode vdd/2, into 2 pF per side |
| `clk` | digital in | 5 MHz, 50 % duty, 0 to vdd; high = track, low = hold |
| `iref` | current in | 10 µA reference, flowing into the pin from vdd |
| `t4` | digital in | trim sign, static (1 = negative code) |
| `t3` … `t0` | digital in | trim magnitude, static, `t3` the most significant bit |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Operation

While `clk` is high, the input switches connect `vinp` and `vinn` to the
sampling capacitors, whose other plates sit at `vcmi` (0.22 vdd), and the two
outputs are shorted together. The clock generator's early phase `p1e` opens
the `vcmi` switches first, and that instant is the sampling instant. The
input switches open shortly after, so their charge does not reach the
sampled value. After a short gap, the hold phase `p2` flips each
capacitor around the OTA, from its input to its output. The held
differential output then equals the sampled differential input, plus the
OTA's offset over the feedback factor, less a gain error of about
1/(Aβ).

The converter should take its sample 80 ns after the falling edge of `clk`
at the pin. By then the held output has settled to within 0.5 mV at every
corner.

The output common mode is held at vdd/2 by the CMFB in both phases. At
power-up the bias and the boost capacitors start empty. The outputs are
valid after at most 20 clock periods (see the table, at trim code 0). With a
nonzero code, the output keeps its untrimmed offset for longer than 7
periods, until the trim DAC's bias is up.

### Timing

| parameter | value |
|---|---|
| clock frequency | 5 MHz |
| clock edges at the pin | 1 ns, through 50 Ω |
| sampling instant | fall of `p1e`, 0.52 ns after `clk` falls at the pin (tt, clock generator alone) |
| `clk` falling to `p2` rising | at most 8 ns |
| gap, `p1` falling to `p2` rising | 1 to 3 ns |
| lead of `p1e` over `p1` | 0.5 to 1.5 ns |
| gap at the track edge, `p2` falling to `p1e` rising | at least 0.5 ns |
| read instant for the converter | 80 ns after `clk` falls at the pin |

The gap, the lead and the gap at the track edge are of the clock generator
alone, into 100 fF on `p1` and `p2`, 60 fF on `p1b` and `p2b` and 40 fF on
`p1e`. In the macro the phases come later, and the gap exceeds 3 ns at
ss_hot and ss_cold.

### Offset trim

The code is signed: `t4` gives the sign and `t3` … `t0` the magnitude, so the
range is −15 to +15 steps. A magnitude of 0 adds no current with either
sign, which is the untrimmed state. One step moves the output offset by about 0.7 to 0.8 mV.

The tester runs the procedure in `clearhold/trim.py` once, at 27 C and
1.8 V:

1. Start the procedure no sooner than 20 clock periods after power-up.
   Until the trim DAC's bias is up, a code does not move the output, and the
   procedure reports a good part as out of range.
2. Short both inputs to the common mode, vdd/2.
3. Read the held differential output at code 0 (the untrimmed offset) and at
   both ends of the range.
4. Bisect on the sign of the reading between the ends.
5. Read the final code and its two neighbours, and keep the one with the
   smallest offset.
6. Store the 5-bit code. The system drives `t4` … `t0` with it from then on.

Every reading at the ends, at the last three codes and at the chosen code is
read settled, which means two successive readings within 0.05 mV. An offset
beyond the DAC's range is reported as out of range, never as trimmed. A
garbled reading stops the procedure without a code. In the CI run, each part
took 38 to 41 clock periods, the two temperature checks included (CI run
of 2026-12-25).

## Characteristics

Every figure below comes from one run, CI run of 6eef801 (`.ci/run` on a
clean clone, which runs `signoff run` on each configuration), unless its
line names another. The fitted model parameters and the plots are from the
earlier CI run of 2026-12-25 and were not remade for this revision. "Extracted"
means th_core (switches, capacitors, OTA and CMFB) as drawn and extracted, and the clock generator as routed and extracted, with
the bias and trim DAC at transistor level. "Schematic" means the circuit's
netlists at transistor level. "Model" means the real-number SystemVerilog
model with parameters fitted to block simulations of the extracted netlists
at the same corner.

### Specification rows

| row | limit | worst | corner | source |
|---|---|---|---|---|
| SFDR, 1.2 Vppd at 31/64 fs, two mismatch samples a corner, reltol 3e-5 | ≥ 62 dBc | 75.3 dBc | ss_cold | extracted |
| SFDR, stretch (not converged at reltol 3e-5 near 100 dB) | ≥ 70 dBc | 103.6 dBc | tt | schematic core |
| settling error 80 ns after the hold edge, full-scale step | ≤ 0.5 mV | 0.120 mV | ff_hot | extracted |
| loop phase margin | ≥ 60° | 82.6° | tt | extracted |
| common-mode loop phase margin | ≥ 45° | 92.7° | ss_hot | extracted |
| OTA open-loop DC gain | ≥ 62 dB | 68.2 dB | ss_hot | schematic |
| offset after trim, 10 mismatch samples at tt, ss_cold and ff_cold | ±0.8 mV | −0.258 mV | ff_cold | extracted |
| trim step next to the chosen code | ≤ 1.2 mV | 0.793 mV | ff_cold | extracted |
| power, 5 MS/s, full-scale input | ≤ 1.6 mW | 0.723 mW | tt | extracted |
| start-up at trim code 0, differential and common mode | ≤ 20 periods | 7 periods | tt, ss_hot, ss_cold, ff_cold | extracted |
| model SFDR against the transistors | ≤ 3 dB | 0.445 dB | tt | model and extracted |
| SNDR over a 1024-point model record, stretch | ≥ 60 dB | 66.1 dB (estimate) | ff_hot | model, noise from `.noise` |
| clock generator's self-checking bench | 0 failures | 0 | tt | RTL with the routed block's delays, Icarus |
| reset test | 0 unknown outputs | 0 | tt | RTL, Icarus |
| routing and antenna violations | 0 | 0 | — | flow |
| worst slack, slow corner, 5 % derate | ≥ 0 ns | +1.204 ns | ss, −40 C, 1.60 V | flow |
| worst slack, fast corner, 5 % derate | ≥ 0 ns | +5.756 ns | ff, −40 C, 1.95 V | flow |
| clock non-overlap, routed block alone | ≥ 0.5 ns | 0.878 ns | ff_cold | extracted |

Reported with no limit, from the trim runs above: the untrimmed offset lies
between −3.47 and +2.40 mV. With the code found at 27 C, the residual is
−0.80 to +0.62 mV at −40 C and −0.67 to +1.14 mV at 125 C.

### Figures over the corners

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| SFDR (dBc), two samples | 101.2, 102.5 | 81.2, 82.2 | 75.3, 76.4 | 93.5, 94.6 | 107.3, 108.6 |
| common mode at the sampling instants, p-p (mV), two samples | 0.33, 0.49 | 0.88, 0.98 | 0.55, 0.67 | 0.56, 0.65 | 0.13, 0.12 |
| each side's HD2 (dBc), worst side, two samples | −82.1, −76.6 | −63.0, −63.3 | −68.7, −64.6 | −92.3, −91.1 | −79.0, −89.7 |
| settling error (mV) | 0.003 | 0.003 | 0.004 | 0.120 | 0.006 |
| loop crossover (MHz) | 30.6 | 25.2 | 38.3 | 24.6 | 36.9 |
| loop phase margin (°) | 82.6 | 84.5 | 83.6 | 84.6 | 83.4 |
| common-mode loop crossover (MHz) | 8.0 | 7.3 | 7.6 | 6.7 | 8.4 |
| common-mode loop phase margin (°) | 94.2 | 92.7 | 108.2 | 93.4 | 94.6 |
| start-up at trim code 0 (periods) | 7 | 7 | 7 | 6 | 7 |
| output common mode 80 ns into hold (mV from vcmo) | −2.78 | −0.59 | +0.84 | −7.01 | −5.00 |
| vcmo at the sampling instants, worst against vdd/2 (mV) | 2.23 | 2.20 | 1.91 | 2.26 | 2.24 |
| vcmi at the sampling instants, worst against 0.22 vdd (mV) | 0.28 | 0.43 | 0.15 | 0.46 | 0.53 |
| vcmo buffer's loop phase margin (°) | 73.0 | 71.1 | 72.9 | 71.1 | 71.9 |
| model SNDR estimate (dB) | 67.8 | 66.5 | 68.5 | 66.1 | 68.8 |

The clock figures below are of the clock generator alone, into the loads
given under "Timing". In the macro the phases come later.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| clk falling to p2 rising (ns) | 3.63 | 4.47 | 4.74 | 2.63 | 2.49 |
| gap, p1 falling to p2 rising (ns) | 2.13 | 2.59 | 2.78 | 1.55 | 1.45 |
| lead of p1e over p1 (ns) | 0.98 | 1.22 | 1.16 | 0.71 | 0.64 |
| gap at the track edge (ns) | 1.30 | 1.66 | 1.80 | 0.93 | 0.88 |

### The model at tt

The model bench fits the model at every corner and compares it with the
transistors at tt, on the sfdr bench's record. There the transistor record
is rerun at reltol = 1e-5.

| figure | model | transistors |
|---|---|---|
| SFDR | 103.5 dBc | 103.0 dBc |
| HD3 | −103.5 dBc | −103.0 dBc |
| HD2 | −145.0 dBc | −129.5 dBc |

| fitted parameter | tt |
|---|---|
| sampling-path resistance at mid-scale (switch, vcmi switch) | 287 Ω |
| its spread over ±0.3 V a side | 0.13 Ω |
| sampling capacitance seen at the pin | 1.21 pF |
| static transfer, held − input = a1·y + a3·y³ + a5·y⁵ | a1 = −5.57e-4, a3 = −4.58e-5 V⁻², a5 = −7.66e-5 V⁻⁴ |
| offset | −0.009 mV |
| slew rate, differential | 40.3 V/µs |
| settling time constant | 4.59 ns |
| feedback factor β | 0.753 |
| noise per held sample, differential (estimate) | 172 µV: OTA 143 µV, sampled kT/C 67 µV |

The noise is an estimate. The OTA part is a `.noise` run of the OTA closed in
its hold configuration, integrated from 1 kHz to 10 GHz without the CMFB's
capacitors as load, so it reads high. The architecture's noise budget is
150 µV.

### The project's own rows

These are the budgets of the architecture and of the design review, held as
rows of `signoff/clear-hold.toml` in the same run.

| row | limit | worst | corner | source |
|---|---|---|---|---|
| output common mode 80 ns into hold | ≤ 5 mV from vcmo | **7.01 mV, missed** | ff_hot (5.00 at ff_cold) | extracted |
| OTA tail headroom in hold | ≥ 50 mV | 64.1 mV | ss_cold | schematic |
| model SFDR, clocked by the RTL | ≥ 70 dBc | 103.5 dBc | tt | model |
| bootstrapped switch charge, turn-on and turn-off, wsw = 12 | ≤ 50 fC | 29.7 fC, 21.5 fC | ss_hot, ff_cold | schematic |
| device stress above vdd, wsw = 12, and the CMFB's wsw = 1 and wsw = 10 | ≤ 0.1 V | 0.089 V, 0.086 V, 0.0996 V | ss_cold | schematic |
| input switch on-resistance, and its spread over 0.6 to 1.2 V | ≤ 135 Ω, ≤ 15 Ω | 128.6 Ω, 12.2 Ω | ss_hot | schematic |
| CMFB switch charge, turn-on and turn-off, wsw = 1 and wsw = 10 | ≤ 50 fC | 11.4 fC, 2.5 fC; 26.6 fC, 20.5 fC | ss_hot, ff_cold | schematic |
| trim DAC step with mismatch, 5 samples at tt, ss_cold and ff_hot | ≤ 0.3 LSB | 0.177 LSB | ss_cold | schematic |
| trim DAC monotonic | yes | yes | every corner | schematic |
| vcmi against 0.22 vdd and vcmo against vdd/2 at the sampling instants | ≤ 5 mV | 0.53 mV, 2.26 mV | ff_cold, ff_hot | whole macro, extracted |
| vcmo buffer's loop phase margin | ≥ 60° | 71.1° | ff_hot | schematic |
| bias and references power | ≤ 0.2 mW | 0.177 mW | tt | schematic |
| clock delay, gap, lead and track-edge gap | ≤ 8 ns, 1–3 ns, 0.5–1.5 ns, ≥ 0.5 ns | 4.74, 1.45–2.78, 0.64–1.22, 0.88 ns | see above | clock generator alone, 100 fF a phase |

The output common mode misses its budget at the two fast corners of the
extraction, by 2.0 mV at ff_hot and by 0.002 mV at ff_cold. It is still
moving 80 ns into hold there, and 480 ns in it reads −2.7 and −1.3 mV, a
static offset of the CMFB (ctrl against the bias block's vbcm replica). The
differential output, which the converter reads, is not affected. The row
stays open in `signoff/pending`, with its attempts recorded in
`doc/failures.md`. The CMFB's output-side switches at wsw = 10 meet the
stress row at ss_cold by 0.4 mV, on the schematic. These stress figures are
of each switch alone, with ph and phb switching together. In the macro, where
`p1b` rises after `p1` falls, the input switches' devices exceed vdd + 0.1 V
at each turn-off.

The planted faults of the same run were all caught (see the README).

## Plots

The plots are made by `doc/plots/plots.py` (`make plots`), at tt unless
the caption says otherwise, on the extracted core and the routed clock
generator.

![SFDR per corner](plots/sfdr_corners.png)

SFDR of the held output for a 1.2 Vppd input at 31/64 fs, each point one
fixed-seed mismatch sample, against the 62 dBc limit (CI run 2026-12-25, read by `plots.py`).

![Settling](plots/settling.png)

Differential held output after a full-scale input step, and its error
against the value 480 ns into hold. The error falls below 0.5 mV 43.6 ns
after the hold edge (`python3 doc/plots/plots.py`, 2026-12-25, on the
tree of the CI run).

![Loop gain](plots/loop_gain.png)

Differential hold-phase loop gain, from the loop bench's time-domain
injection. It crosses 0 dB at 31.1 MHz with 82.8° of phase margin (the
same `plots.py` run).

![Trim transfer](plots/trim_transfer.png)

Held output offset with both inputs at the common mode against the signed
trim code, without mismatch, each code read settled: −0.015 mV at code 0
and −0.72 mV a step (−0.69 to −0.75 mV), in 87 clock periods (the same
`plots.py` run).

## Layout

The core, `th_core`, is drawn in Magic by `layout/th_core.tcl` from the
kit's device generators. The input pair is common-centroid with dummies, and
the sampling capacitors are a common-centroid 2 × 4 array of cap_mim_m3_1
units inside a ring of dummy units. Its area is 78,953 µm² in the CI run of
6eef801, grown from 71,227 µm² by the CMFB's output-side switches at wsw =
10. The picture below is of the earlier revision, with those switches at
wsw = 1; it was not remade.

![th_core layout](plots/th_core_layout.png)

The clock generator is routed by the kit's stock OpenROAD flow from
`rtl/clkgen.sv`. The block measures 25.3 µm × 19.0 µm (481.7 µm²), with 19
cells, 3 tap cells and fillers.

![clkgen layout](plots/clkgen_layout.png)

Both pass DRC (the kit's KLayout deck and Magic's full rules) and LVS
against their schematics, `blocks/th_core.spice` and `blocks/clkgen.spice`,
in CI run of 6eef801.
