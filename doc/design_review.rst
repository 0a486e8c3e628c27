Design review
=============

Each case found by the reviews of the plan ("design review of the plan",
R1-R11; the second review of the plan, case 1), of the first cut (D1-D12) and
of the revised plan (E1-E5), of the landed macro (G1-G15) and of the modes
plan (H1-H5), with its severity, what was done, and the test or run that
covers it. A case marked "left to" belongs to a later piece of work and is
not handled yet. A bench named below is a bench of
``signoff/clear-hold.toml`` unless another configuration is named; "CI" is the
run of ``.ci/run`` that the README's results name, which also gives the
figures.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1: AC benches settle at a false operating point
     - high
     - The loop benches no longer use a DC operating point: they measure the
       loop gain in the time domain, in a long hold at the circuit's own state,
       by voltage and then current tones injected at the loop-break ports
       (``clearhold.loopgain``). ``ota_dc`` keeps its comparison of operating
       point and transient and reports no gain beyond 5 mV.
     - ``loop`` and ``cmloop`` at every corner, extracted core;
       ``tests/cases/test_loopgain.py`` (known loops);
       ``tests/cases/test_gp_bench.py`` (``ota_dc`` refuses)
   * - R2: the model cannot come within 3 dB of the transistor SFDR
     - high
     - The model's gain is the hold configuration's static transfer, an odd
       polynomial of the output level fitted to a staircase of held levels on
       the extracted core, besides Ron(vin) from the input impedance in track.
       The transistor record that the gap compares with is rerun at a tighter
       tolerance, because the default one floors it in the low 80s of dBc.
     - ``model`` at tt: ``sfdr_gap_db`` (row ``model_sfdr_match``), with the
       model's and the transistors' ``hd3_dbc`` beside it;
       ``tests/cases/test_model_fit.py``, ``tests/cases/test_model_sv.py``
   * - R3: mid-rail switches near threshold at ss_cold, 1.62 V
     - high
     - Every mid-rail switch is bootstrapped; only the vcmi switches are plain
       NMOS.
     - ``bootsw`` rows ``bootsw_ron`` and ``bootsw_ron_spread`` at every
       corner; ``loop`` and ``settling`` at ss_cold
   * - R4: the trim DAC cannot saturate or steer
     - high
     - Long-L weak-inversion sinks on their own bias ``vbd``, a cascode and a
       switch per bit and side, inverters inside ``trimdac``.
     - ``dac`` rows ``dac_step`` and ``dac_monotonic``
   * - R5: the GP's phase-margin bound was not a posynomial
     - medium
     - The bound uses the monomial ``gm1/C_L,min``; the expression code refuses
       a posynomial denominator.
     - ``tests/cases/test_gp_solver.py``
   * - R6: the DAC's major carry sat where most trims land
     - high
     - Sign-magnitude DAC, code 0 adds no current; the procedure reads c-1, c
       and c+1.
     - ``trim`` (three corners, ten samples each); ``tests/cases/test_trim.py``
   * - R7: CI cannot fit a trim search of separate transients
     - medium
     - One ngspice session a sample, stopped, read, re-coded and resumed.
     - ``trim`` prints ``periods``; ``.ci/run`` prints its time
   * - R8: "extracted core" left the core's switches and wiring out
     - high
     - ``th_core`` (switches, capacitors, OTA, CMFB and their wiring) is drawn
       in ``layout/th_core.tcl``; every locked row but ``ota_gain`` and
       ``sfdr_schematic`` runs on its extraction.
     - ``signoff/th_core.toml`` (DRC, LVS, extraction, ``settling``); the rows
       of ``signoff/clear-hold.toml``
   * - R9: the clock budget sat at the wrong slow corner
     - high
     - Gap 1-3 ns, lead 0.5-1.5 ns, clk to p2 at most 8 ns, held at every
       corner on the kit's extracted cells.
     - ``clkgen`` rows ``clkgen_delay``, ``clkgen_gap``, ``clkgen_lead``,
       ``clkgen_gap2``
   * - R10: gain, beta and phase-margin budgets pulled against each other
     - medium
     - beta enters the GP as ``1/beta = 1 + Cp/Cs``; every constraint's margin
       is reported.
     - ``make gp`` (``doc/gp-report.md``); ``ota_dc`` at every corner
   * - R11: the noise budget used the wrong kT/C
     - medium
     - NEF at most 3 is a GP constraint. The model adds, to each held sample,
       the sampled kT/C of Cs over beta and the OTA's noise from a ``.noise``
       run of the hold configuration.
     - ``doc/gp-report.md`` (NEF margin); ``model`` at every corner:
       ``sndr_db`` (stretch row ``sndr_model``, an estimate), ``noise_uv``
   * - Second review, case 1: the routed clock generator is never the one the
       benches time
     - high
     - ``rtl/clkgen.sv`` instantiates the cells of ``blocks/clkgen.spice``
       one for one, kept through synthesis and place and route (dont_touch,
       no buffering, resizing or repair); ``make flow`` checks the routed
       cells against the RTL. The routed GDS is clkgen's layout in both
       configurations, so every macro bench runs on its extraction.
     - ``signoff/clkgen.toml``: DRC, LVS against ``blocks/clkgen.spice`` and
       ``non_overlap`` at tt, ss_cold and ff_cold; in ``clear-hold``, the
       ``clkgen``, ``sfdr`` and ``settling`` benches at every corner
   * - D1: bootstrapped switches drain 0.7-0.8 pC from their driven node at
       turn-off
     - high
     - A transmission gate on ph and phb between MIN and the bottom plate
       opens at the ph edge, before MBD pulls the plate down; MBD at minimum
       size, MIN and the gate at wsw/8, MCH at 0.75 wsw. The same cut is in
       ``cmfb_refsw``.
     - ``bootsw`` rows ``bootsw_charge_on``, ``bootsw_charge_off`` (at most
       50 fC, wsw = 12, vin through 50 ohm and on 2 pF) and ``bootsw_stress``,
       every corner
   * - D2: the output common mode has no set level in track
     - high
     - The CMFB is double sampled, so it holds the common mode in both phases;
       the outputs are shorted together in track. The bias block's replicas
       balance the folded branches with ``ctrl`` at ``vbcm``.
     - ``settling`` row ``output_cm_hold`` (within 5 mV of vcmo 80 ns into
       hold), every corner; missed at ff_hot on the extraction, and pending
       with its attempts in ``doc/failures.md`` (see G2)
   * - D3: the OTA's tail leaves saturation in hold at ss_cold
     - high
     - ``vcmi`` = 0.22 vdd; the tail's replica sits at the tail's own Vsd; the
       GP asks 50 mV of tail margin at the new input common mode; ``ota_dc`` is
       biased by ``blocks/bias.spice`` and prints every device's Vds - Vdsat.
     - ``ota_dc`` row ``tail_headroom`` (at least 50 mV), every corner
   * - D4: th_core cannot pass LVS, and the loop benches cannot run on its
       extraction
     - high
     - No ideal element in ``th_core``; the loop breaks are its ports; no
       bench names a net inside the drawn cell; ``p1eb`` is gone.
     - LVS in ``signoff/th_core.toml``; ``loop`` and ``cmloop`` on the
       extraction at every corner
   * - D5: the GP sizes the OTA for a CMFB load that no longer exists
     - medium
     - The GP reads the CMFB's hold-phase capacitors from
       ``blocks/cmfb.spice`` and was solved again.
     - ``make gp`` (``doc/gp-report.md``, prediction against ngspice and every
       margin)
   * - D6: trim readings are taken before the part settles
     - high
     - The range ends, the final c-1, c, c+1 and the chosen code are read
       until two successive readings agree within 0.05 mV.
     - ``tests/cases/test_trim.py`` (a slowly settling part, an overshooting
       part, a part that never settles); ``trim`` prints ``periods``
   * - D7: the startup bench ignores the output common mode
     - medium
     - ``startup`` counts the differential and the common-mode outputs.
     - ``startup`` at every corner
   * - D8: power and the bias bench count the reference current twice
     - low
     - Each supply current is counted once, through ``vdd``.
     - ``power``; ``bias`` row ``bias_power``
   * - D9: benches drive the clock with no source impedance
     - medium
     - Every macro bench takes its clock from ``benches/common/stimulus.spice``
       (50 ohm, 1 ns edges); the ``clkgen`` bench likewise. The unit bench
       of a switch (``bootsw``) drives the switch gates directly, with 0.2 ns
       edges.
     - every macro bench; ``clkgen``
   * - D10: nothing guards the DAC's major carry with mismatch
     - high
     - The ``dac`` bench runs fixed-seed mismatch samples.
     - ``dac`` row ``dac_step`` (at most 0.3 LSB), five samples at tt, ss_cold
       and ff_hot
   * - D11: block budgets are judged by a script of the project's own
     - medium
     - ``clearhold/budgets.py`` is gone; the budgets are the project's own
       rows in ``signoff/clear-hold.toml``.
     - ``signoff run`` prints them
   * - D12: the kit's standard cells are copied into the project without
       junctions
     - medium
     - The copy and its generator are gone; the kit's cells come extracted from
       the kit's layout (``parasitics = "c"``), and the delay chains were
       re-tuned on them.
     - ``clkgen`` at every corner
   * - E1: a locked row with samples and no corners runs at typical only
     - high
     - The locked ``sfdr`` row lists the five corners, two samples each.
     - ``sfdr``: five corners, two samples
   * - E2: the CI budget does not close without the extraction's cost
     - medium
     - The slowdown was measured on ``sfdr`` at tt before the mismatch runs
       went in; the extraction's fingers are joined; the trim bench is held to
       fewer periods; the configurations run side by side.
     - ``.ci/run`` prints its time and each configuration's
   * - E3: a logic bench with no_corners gets no netlist
     - medium
     - The logic bench lists its cells and fits the model's parameters itself
       at tt. It runs the RTL with the routed block's delays (SDF at tt) around
       the model. Only the flow's bench has ``no_corners``.
     - ``logic`` at tt: rows ``logic_bench``, ``logic_reset``; the fault
       ``lead_tap_swap`` (the flow reroutes the patched RTL);
       ``tests/cases/test_logic_bench.py`` (known delays, a short lead, a
       gain error, a missing SDF)
   * - E4: the model-moving fault cannot be caught on the gap row
     - medium
     - The project's row ``model_sfdr`` holds the model's own SFDR at tt (the
       sfdr bench's record, the logic bench's block fits, clocked by the RTL)
       to the architecture's 70 dBc budget. The fault is the tail's bias
       replica four times too wide, a slip in the bias block that the
       extracted core's benches simulate.
     - the fault ``tail_replica_wide``, aimed at ``spec:model_sfdr``
   * - E5: lead and gap as SDC delay windows cannot hold at both flow corners
     - medium
     - The SDC bounds each clk edge to every phase with an 8 ns max delay and
       a 5 % derate; lead and gap are no SDC windows. Each clk edge is timed
       in its own session, with the NOR input that it cannot reach
       disconnected, because OpenSTA cuts the phase loop where it chooses.
       The phase cells are dont_touch, and nothing is inserted.
     - ``flow``: rows ``flow_violations``, ``flow_slack_slow``,
       ``flow_slack_fast``; ``clkgen`` (lead, gap, track-edge gap) at every
       corner on the routed block
   * - G1: the model agrees with the transistors because it is fitted to them
     - high
     - Left to the work on the model: each parameter from a block run, and a
       second record that no fit has seen. Not done in this revision.
     - later: ``model`` at tt, both gaps with each side's HD3
   * - G2: the output common-mode miss is a static offset, and its pending
       reason is false
     - high
     - The dynamic part was a CMFB switch that lagged the output (G15), and
       is mended. The static part, ctrl minus vbcm, is not: a slow servo of
       ``vbcm`` was tried and not kept (``doc/failures.md``). The pending
       reason of ``output_cm_hold`` states what was measured.
     - ``settling`` rows ``settling`` and ``output_cm_hold`` at every corner,
       extracted core
   * - G3: the reference kick rows pass on ideal stand-ins
     - high
     - The kick rows are measured on the whole macro (``benches/refs.sp``), at
       each fall of p1e, against vdd/2 and 0.22 vdd. ``benches/bias.sp`` has
       no stand-ins left. vcmo is driven by a buffer from its own divider,
       and vcmi divides vcmo.
     - ``refs`` rows ``bias_kick_vcmo`` and ``bias_kick_vcmi`` at every
       corner; ``vcmo_buffer`` row ``vcmo_buffer_pm``
   * - G4: the x and ctrl routes are not drawn
     - high
     - Left to the work on the core's layout.
     - later: ``loop``, ``settling`` and ``sfdr`` on the extraction
   * - G5: the OTA's layout couples the outputs into the common-mode control
     - medium
     - Left to the work on the core's layout.
     - later: the extracted asymmetry row
   * - G6: matching is not drawn where the plan says it is
     - medium
     - Left to the work on the core's layout.
     - later: LVS and the extracted rows
   * - G7: boosted wells sit beside the vdd well with no tap between
     - medium
     - Left to the work on the core's layout.
     - later: DRC and the layout picture
   * - G8: the layout script routes by search, and the extraction's merge
       moves junction areas
     - medium
     - Left to the work on the core's layout.
     - later: per-node junction areas before and after the merge
   * - G9: the noise estimate is miscomputed
     - medium
     - Left to the work on the model.
     - later: the model's noise figure at every corner
   * - G10: some logic checks cannot fail
     - medium
     - Left to the work on the model and logic.
     - later: tests; ``flow_slack_slow`` and ``flow_slack_fast``
   * - G11: the README does not open with its results
     - low
     - Left to the work on the model and the documents.
     - later: the README
   * - G12: the wire loads assume a floor plan smaller than the core
     - medium
     - Left to the work on the core's layout.
     - later: ``clkgen_lead`` and ``phase_margin`` on the new estimates
   * - G13: start-up at ss_cold waits on a late reference step
     - medium
     - The step came from the simulator. At reltol 1e-3 the charge that the
       CMFB's small switches draw from vcmo was integrated 10-20 % short over
       periods 7 to 13 and then jumped; at 1e-4 and 1e-5 it is steady and the
       unchanged design started in 7 periods. ``startup`` runs at 1e-4, and
       the vcmo buffer no longer lets that charge move vcmo.
     - ``startup`` at every corner; its pair at ss_cold in
       ``doc/convergence.md``
   * - G14: the trim search can settle on the wrong window
     - high
     - Left to the work on the trim procedure.
     - later: the procedure's tests with parts that settle over several
       readings
   * - G15: the headline SFDR passes in CI only through the simulator's
       tolerance
     - high
     - Every bench whose figure lies within a few millivolts or beyond about
       70 dB runs at a tolerance at which it has converged, each shown once
       against ten times tighter (``doc/convergence.md``, ``make
       convergence``). The common-mode swing of sample 2 came from the CMFB's
       output-side switches, which at wsw = 1 lost a third of their boost to
       the layout's wiring and lagged the output at the top of the swing at
       ss_cold (``doc/failures.md``, "Common mode in the hold"). They are now
       wsw = 10.
     - ``sfdr`` at every corner, two samples, reltol 3e-5, with each side's
       HD2 and the common mode's p-p at the sampling instants (``p_hd2_dbc``,
       ``n_hd2_dbc``, ``cm_pp_mv``); ``bootsw`` rows ``bootsw_stress_small``,
       ``bootsw_charge_small_on`` and ``bootsw_charge_small_off`` at wsw_cm 1
       and 10
   * - H1-H5: the modes plan
     - medium to high
     - Left to the work on the modes; the architecture's modes section
       carries each fix.
     - later: the mode rows
   * - Datasheet: trim start, start-up with a code, clock timing and device
       stress taken from block benches
     - medium
     - The datasheet names each figure's source, and the trim starts 20
       periods after power-up.
     - none, words only
