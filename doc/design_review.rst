.. ---------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=====================
natiq design review
=====================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through it. The table
below holds each finding, its severity, the fix written into the plan and the test or run that
covers it. Status gives what the current landing runs. A finding whose test is not built yet
stands in ``signoff/pending`` as well.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - At 2402 MHz the DTC code followed acc(j-1) with the wrong sign while divider edge j is
       early by acc(j-2)/M of a VCO period. The residual of 17 ps at 2 MHz gives -22 dBc.
     - serious
     - The code is round(g (M - acc(j-2))/M + ...), one register stage behind the ratio, and
       the LMS pairs each sign with the residue applied to that edge.
     - ``tests/test_logic.py`` (linear DTC at 2402, 2441 and 2480 MHz, residual within 2 LSB
       and g within 1%), loop bench ``phase_error_ps`` (row lock_phase), model frac_spur.
     - logic test and lock_phase run; frac_spur not built
   * - 2
     - A parabolic DTC bow of 10 ps puts 4.05 ps at 2 MHz (-35 dBc), which the sign LMS on
       (r - 1/2) cannot see, and the closed-loop gain at 2 MHz reaches 0.84.
     - serious
     - A bow loop on ((r - 1/2)^2 - 1/12) and a 1.5 ps spur budget at the PFD.
     - Model frac_spur with the DTC curve plus a 10 ps parabola, and a unit test of 0.5% gain
       error giving 0.66 ps at 2 MHz.
     - run: model frac_spur with the bow loop at tt, ss and ff, 10 ps bow printed beside it
   * - 3
     - At ss and 2402 MHz a DTC full scale of 1065 to 1091 ps makes the LSB nearly equal the
       8.67 ps residue step, and plain rounding leaves a 1-LSB sawtooth (-36 to -38 dBc).
     - serious
     - First-order error feedback in the code's rounding, whose step is held within 15/16 LSB
       (doc/notes/logic-gain-residual.md).
     - ``tests/test_logic.py`` checks the error feedback against the golden model; model
       frac_spur with the DTC curve scaled over 1000 to 1100 ps and 540 to 560 ps.
     - run: model frac_spur over 1000 to 1100 ps and 540 to 560 ps full scale at every corner
   * - 4
     - At ss and 2390 MHz the filter's time constants grow by 1.3 while the pump current is never
       measured, and b = 22, p3 = 45 fall to 48 to 50 degrees.
     - serious
     - b = 30 and p3 = 60, 20 us counts in CAL and 12.5 uA pump steps.
     - Model rows phase_margin and bandwidth at every corner over 2390 to 2495 MHz, with the
       filter's R and C fitted to the cell at the corner and the pump measured by code.
     - run: model rows with CAL's codes at both worst count phases and one code high; CAL's design
       product taken at the low supply (doc/notes/logic-cal-supply.md)
   * - 5
     - C3 planned at 0.5 pF "including the varactors" leaves 42 to 50 degrees once 1 to 3 pF of
       varactor load sits on vctrl.
     - serious
     - C3 = 2.0 pF including the measured varactor load.
     - The vco bench prints ``cvctrl_pf`` at each corner, and the model adds it to C3.
     - run
   * - 6
     - 32 bands of 32.5 MHz give a Kvco of 30 MHz/V against the filter's 80 MHz/V, and the crossover
       falls to 0.55 MHz.
     - serious
     - Kvco of 80 MHz/V, 16 bands stepping 20 MHz with 60 MHz overlap, 5-bit pump to 387.5 uA.
     - The vco bench prints Kvco per band at every corner, and model bandwidth_low.
     - run
   * - 7
     - With plain parallel coupling both quadrature modes exist, and mismatch picks the one that
       reverses image rejection and moves every band by 73 MHz.
     - serious
     - A 30 to 60 degree phase shift in the coupling.
     - The vco bench starts the QVCO from rest and from the wrong sequence at the top and bottom
       bands and prints ``iq_error_deg`` (rows quadrature and quadrature_mismatch).
     - run
   * - 8
     - Settling a 100 ps step on the whole transistor core takes about a CPU hour a corner.
     - serious
     - A settling run with a fitted behavioural oscillator and divider, and ten cycles of the
       whole transistor core started in lock (rows transistor_count and transistor_correction).
     - Loop bench, which prints ``settling_cpu_s`` and ``core_cpu_s``.
     - run
   * - 9
     - One 5 us count over 0.57 V reads Kvco to 10%.
     - minor
     - 20 us counts in CAL only.
     - CAL in the model with a random count phase at ss and ff.
     - CAL built; the model counts start at a fixed phase and the worst phase is taken by
       reading one beat low, not by a random phase
   * - 10
     - Swapping DTC bits 0 and 1 or 3 and 4 leaves the spur at -58 to -72 dBc, so such a planted
       fault proves nothing.
     - minor
     - The planted fault swaps bits 5 and 6, in the schematic and in the layout script.
     - The fault entry failing frac_spur at tt, ss and ff.
     - not built (listed in ``signoff/pending``)
   * - 11
     - prog_latch reloads the ratio bits while cells 1 and 2 read them, so a carry can act one
       cycle late and the DTC is then wrong by 416 ps once in 48 cycles.
     - serious
     - prog_latch loads after the cells have read and before the bits change, and the latency is
       measured from d to the changed period.
     - Divider bench ``latency_edges`` (own row divider_latency) and ``count_errors``, loop bench
       ``count_errors`` on the whole core against the ratio presented one divider edge before.
     - fixed: prog_latch is clocked by cell 3's modulus output, three VCO cycles before div, and the
       latency is 2 edges for b0 and b1 at tt, ss and ff
   * - 12
     - A 4-bit flop trim of 1 ps steps covers only +/-8 ps, while 5% pump mismatch with a 400 ps
       reset moves the balance point by 20 ps and leaves a -29 dBc spur.
     - serious
     - A wider trim at the same step, and the worst mismatch offset in the frac_spur model.
     - DTC bench ``flop_offset_ps`` and ``trim_step_ps``, pump bench ``static_offset_ps``;
       frac_spur with the mismatch seeds.
     - fixed: the 6-bit trim spans -21.9 to +26.1 ps at tt, -27.3 to +32.4 ps at ss and -18.4 to
       +21.6 ps at ff (dtc bench, schematic), against a worst mismatch seed of -8.2 ps at tt and a
       loop offset of 8 to 10 ps

2. Review of the first loop
===========================

The first landing was reviewed from its schematics, benches and a clean-clone CI run at tt, ss
and ff. The table below holds each case with its fix and the test or run that now covers it,
followed by the four findings of the second reading of the plan (13 to 16). The figures in the
Status column come from the runs that it names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The sampling flop gave one sign in lock (high in every cycle from 40 to 400 at tt), so the
       gain loop was blind.
     - serious
     - A 6-bit flop trim of about 0.8 ps steps (-21.9 to +26.1 ps from the middle at tt) and an
       offset loop in the logic that balances the sign before the gain and bow loops run.
     - Loop bench ``sign_high_share`` over the last 64 cycles of the settling run (project row
       sign_balance), DTC bench ``trim_low_ps`` and ``trim_high_ps``, logic bench case with a
       constant 20 ps at the flop.
     - 0.34 at tt; 0.81 at ss and 1.0 at ff, where the trim was still climbing at the end of the
       run (listed)
   * - R2
     - The oscillator drifted for over 200 ns after a start (2443 to 2455 MHz at tt), and the
       tuning curves, the fitted oscillator and the core run's trim all came from it.
     - serious
     - The varactor bias ladder cut from 110 to 4 kOhm and the tail mirror's gate resistor from
       9.5 to 1.5 kOhm. The vco bench sweeps from 50 ns, and the core run holds the filter at the
       lock voltage until just before its meeting edge, because the tanks' start-up charge through
       the varactors moved the oscillator by up to 1.4% within 40 ns.
     - VCO bench ``drift_mhz`` (project row vco_settling), loop bench ``core_trimmed_error_ppm``.
     - drift 0.28 MHz at tt and ff, 0.21 MHz at ss; the core run's trimmed frequency within
       25 ppm at tt
   * - R3
     - The model was compared with the settling run's start-up, not with its step.
     - serious
     - The 100 ps step comes at cycle 40. Both runs start with the reference at a trough and the
       divider placed at its own rate, and the model starts from each run's own lag at its meeting
       edge, with the pump's measured transfer (doc/notes/loop-start-error.md,
       doc/notes/model-pump-transfer.md). The core's divider leaves reset at 45 ns, and its 20 ps
       step comes at a crest of the source. Each gap is taken against its mean over the cycles
       before the step.
     - Loop bench ``settling_model_error_pct`` and ``core_model_error_pct`` (row model_agreement).
     - settling run 10.2% at tt, 10.7% at ss and 6.9% at ff; core run 26.6% at tt, 108.6% at ss
       and 14.9% at ff, where the core's oscillator is still moving (listed, doc/notes/model-agreement-attempts.md)
   * - R4
     - The settling run's numerical error (about 10 ps from edge to edge) was larger than what it
       measured.
     - serious
     - reltol 2.5e-4, chosen against a run with a time point every 5 ps around each reference
       edge, and now KLU with steps of up to 40 ps, which gave the edges of the 20 ps run within
       0.64 ps rms. doc/notes/loop-settling-tolerance.md records the comparisons.
     - The run at a four times tighter tolerance, outside CI.
     - 0.49 ps rms, 1.54 ps at most against reltol/4 at tt (make loop-tolerance), over the 1 ps aim (listed)
   * - R5
     - CI took 314 CPU minutes on 8 cores, most of it in the loop bench.
     - serious
     - One short core run without the reference and one core run that times the reference from
       its own first divider edge (in place of three), KLU for the core deck, a settling run of
       220 cycles under KLU with 40 ps steps (460 to 528 s of CPU a corner, from 856 to 922 s).
     - ``times`` at the end of ``.ci/run``; README records each bench.
     - 164.7 CPU minutes and 44 minutes of wall time on 8 cores (156.6 in the benches), over the
       150-minute aim
       (listed); README records each bench
   * - R6
     - The pump's up and down currents differ by 6.8 to 9.4% at the window ends, a static offset of
       18 to 33 ps with the reset pulse.
     - serious
     - SEARCH keeps the lock voltage within about 0.15 V of mid-rail, and the pump bench prints the
       offset there (``lock_offset_ps``) beside the window's worst (``window_offset_ps``). The
       offset near mid-rail fits the trim. At the window's ends it does not at ss (-33.4 ps against
       -27.3 ps), and the mismatch itself is not cut yet.
     - Pump bench ``window_offset_ps`` and ``lock_offset_ps``.
     - window 18 to 33 ps, within 0.15 V of mid-rail -6.4 ps at tt, -11.9 ps at ss and +6.9 ps at ff
   * - R7
     - The gain loop's listed misses (0.5% low at 2402 MHz, a dead zone 1.52% low at 2480 MHz).
     - minor
     - Kept listed until the frac_spur run shows the loop with the DTC's simulated jitter.
     - Model frac_spur with the DTC jitter.
     - frac_spur met with the DTC's jitter in the model; the two unit-test misses stay listed
   * - R8
     - The planted PFD reset fault crashed the pump bench at ss and ff.
     - serious
     - The bench prints ``small_gain_ratio`` before it checks the transfer; a transfer that does not
       rise with the error gets a negative ratio, which fails.
     - [[fault]] tests/faults/pfd_reset_shorted.patch against pump_dead_zone.
     - entered
   * - R9
     - The bias current moves by -31% and +42% at the process-temperature crossings.
     - serious
     - CAL's pump code holds the loop. Every cell's shortest bench was run at ss -40 C, ff 85 C
       (both 1.71 V) and tt with high and low passives. The model at ss -40 C gives 0.588 to
       0.873 MHz and 58.0 degrees, at ff 85 C 1.105 to 1.435 MHz and 53.6 degrees.
     - ``--crossing`` on the vco, divider, dtc, pump, bias and model benches,
       doc/notes/crossings.md.
     - run outside CI; at ss -40 C the lowest bandwidth (0.588 MHz), band 0's start-up and the
       pump's offset miss, and at ff 85 C the offset (listed); the divider there is R15
   * - R10
     - The edge model and the bandwidth rows gave the pump its DC current, while its charge gain
       within 10 ps of aligned edges is 1.36 to 1.59 times it (ss, ff), so the loop in lock ran
       about 1.45 times the design's gain.
     - serious
     - The model takes the pump's measured transfer, the bandwidth rows its charge gain near lock,
       and CAL's design product is divided by the gain at tt (1.474, PRODUCT 3733). The offset
       loop takes four net signs a step while alone, because with the lower codes it no longer
       took up 20 ps in 1024 cycles.
     - Model bench ``pump_small_signal_factor``, the bandwidth and phase margin rows, logic bench
       cold starts (design product) and offset case.
     - bandwidth 0.70 to 1.22 MHz and 51.2 degrees at ss; the cold starts at ff find Kvco x Icp
       up to 1.161 of the design product, over the case's 15% (listed)
   * - R11
     - With the drawn DTC in the loop, the offset loop took the flop trim to 56 at ss and to its
       top code 63 at ff: the loop settles with the divider 12 to 15 ps behind the DTC output,
       while the trim was centred on a flop balanced at zero lag.
     - serious
     - 16 units held on at the far end of the out path's trim bank and 16 off units on the div
       path, in the schematic and the layout, put the middle trim 12 ps (ff) to 25.5 ps (ss)
       behind the output edge (doc/notes/layout-trim-centre.md).
     - Loop bench ``final_trim`` and ``sign_high_share`` on the extracted DTC, DTC bench
       ``flop_offset_ps``, ``trim_low_ps`` and ``trim_high_ps``.
     - trim 25, 37 and 47 at tt, ss and ff with sign shares of 0.44, 0.45 and 0.44 (clean-clone
       CI run)
   * - R12
     - Magic's extraction of the DTC (631 fingers, 328 MIM units with two internal nodes each)
       cost 800 to 860 s of CPU a corner in the dtc bench, against about 110 s on the schematic,
       and the loop and model benches simulate the DTC too.
     - serious
     - The extraction is merged into one instance a device (natiq/netlist.py, make dtc-netlist),
       which both configurations simulate; the wiring capacitors stay as extracted.
     - tests/test_netlist.py; signoff's LVS of the merged netlist; DTC bench figures on both.
     - the same figures to the printed digits at tt in 128 s of CPU
   * - R13
     - The logic computes the DTC code's error feedback (a 36 x 13 bit gain product and a 52-bit
       sum), the LMS updates and the calibration arithmetic in one 96 MHz cycle. Through the
       stock flow it is 17669 cells and misses the period by 42.55 ns at the slow corner.
     - serious
     - The datapath shaped for the period as finding 19 sets out (doc/logic.md sections 5 to 7,
       doc/notes/logic-datapath-96mhz.md), with the golden model equal to the RTL cycle for cycle.
     - make flow (flow/run.sh) and the flow bench, outside CI; tests/test_logic.py (100 random
       channels and FINE words against the golden model) and the logic bench.
     - open: make flow on 4da96b6 routes 12 512 cells with no violation and hold met, and misses
       setup by 13.44 ns at the slow corner (+0.62 ns at the fast one), on the routed layout
       (logic_route, logic_setup and logic_hold listed, the flow bench not yet in CI)
   * - R14
     - With the drawn DTC the settling run at ss settles with the divider 16.6 ps behind on
       average (3.7 ps with the schematic DTC), and lock_phase reaches 26.0 ps against 25.
     - serious
     - none yet: the output inverter drives 12.3 fF of extracted wiring on out with an edge twice
       the schematic's, so the detector's reference flop fires late; it is to be resized in the
       schematic and the layout (doc/notes/loop-lock-phase-drawn-dtc.md).
     - Loop bench ``phase_error_ps`` (row lock_phase) at every corner.
     - open: the row is met in the clean-clone CI run (22.1 ps at ss) with the same 16.3 ps mean
       lag, so the margin is listed as lock_phase_margin
   * - R15
     - At ss, 1.71 V and -40 C the divider stopped between 2561 and 2591 MHz, so CAL failed.
     - serious
     - Cell 3 clocked on fo2's falling edge (doc/notes/divider-cal-count-ss-cold.md).
     - ``make crossing-counts``, rows cal_counts and cold_start.
     - run: 0 of 32 points wrong; cold start LOCKED once the plant read the flop at the rising
       edge (R16)
   * - R16
     - At ss, 1.71 V and -40 C the plant read the flop at falling reference edges and lost
       CAL's beats.
     - serious
     - Read at the rising edge (doc/notes/model-sign-at-rising-edge.md).
     - ``make crossing-counts``, row beat_counts.
     - run: 1 beat apart; cold start LOCKED (10a2564)
   * - R17
     - At ss, 1.71 V, -40 C the gain loop stops; the case's GAIN, written from that condition's
       curve, held the spur.
     - serious
     - none; spur stated against GAIN.
     - Crossings section 3.7.
     - open: listed under crossings
   * - 13
     - The beat count folds below 2208 MHz with the divider at 23.
     - serious
     - Counts against 21, and clamped pump-code arithmetic.
     - Logic bench cold starts at each corner's band table, band 0 checked.
     - run (logic bench)
   * - 14
     - A one-sided sign drives the gain loop.
     - serious
     - Regressors centred on the channel's mean, the offset loop alone for 1024 cycles, the gain and
       bow loops gated while the sign is unbalanced.
     - Logic bench case with a constant 20 ps at the flop, model tests of the gate.
     - run (logic bench)
   * - 15
     - The gain is carried across a hop in the wrong unit.
     - serious
     - G = N g held per reference period, g recomputed at each channel write.
     - Logic bench hop 2402 to 2480 MHz and back, model hop.
     - run (logic bench)
   * - 16
     - SEARCH cannot fail, and an LMS failure never shows.
     - serious
     - SEARCH fails at a band limit or after four counts, CHANNEL is checked when written, STATUS
       flags a loop at a limit and a sign one-sided for 4096 cycles.
     - Logic bench cases where calibration cannot succeed, [[fault]] of the inverted LMS sign.
     - run (logic bench), fault entered

3. Review of the plan after the third landing
=============================================

The plan as revised after the third landing was reviewed against that landing's measured
figures. The table below holds its five findings. The figures in the Status column come from the
runs that it names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 17
     - A tail-line filter at 100 kHz leaves the VCO at 1.2 to 1.4 ps at tt against its 1.0 ps
       share, because the loop's zero sits at 178 kHz and the filter resistor adds its own noise.
     - serious
     - Tail line filtered near 10 kHz on 10 pF or more, its resistor counted in the VCO's share.
     - Model bench ``jitter_vco_ps`` at tt, ss and ff with the line's resistor and plate in the
       frozen QVCO cell.
     - open (listed as jitter); the tail line is not built
   * - 18
     - A slow tail line is kicked by the tanks' start-up and by every band change, so the core
       run and SEARCH's counts see a drifting oscillator.
     - serious
     - A settle switch across the line's resistor, closed in BIAS and after each band or preset
       change, and held closed through the core run's warm-up.
     - Loop bench printing the drift's share of the step's effect; the model's hop with the
       line's recovery.
     - open; not built
   * - 19
     - One wide adder a cycle misses 10.4 ns at the slow Liberty.
     - serious
     - About 10 bits of carry a one-cycle loop, the accumulator as an 11-bit field and a modulo-3
       digit, sliced accumulators, registered inputs.
     - Flow bench in CI with the worst path into each loop register; the golden model equal to
       the RTL cycle for cycle.
     - open: accumulator, code pipeline, sliced gain and bow, registered sign and wide, the
       channel's constants and CAL's divisions one bit a cycle are built, and the RTL equals the
       golden model on every cycle of the unit tests and the logic bench; the stock flow's adders
       ripple at about 0.9 ns a bit, so paths of a product or of more than about 10 bits still
       miss (-13.44 ns at the slow corner on the routed layout, 12 512 cells, make flow on
       4da96b6; listed as logic_setup, logic_route, logic_hold); the flow bench is not yet in CI
   * - 20
     - A clean-clone CI run took 2 h 08 min and 465 CPU minutes on an 8-core host, past CI's
       120 minutes, with the loop bench's runs one after another and the bit swap rerunning the
       whole model bench at every corner.
     - serious
     - The loop and model benches run their independent simulations side by side, the two
       configurations and the unit tests side by side; every bench run starts at once and each
       simulation waits for a free core, the loop bench's first and the model bench's next; the
       DTC's curve is made in segments side by side; the logic bench runs its cases in groups.
       The copying of runs between benches that this landing first used is gone (finding 22), and
       the time is won back by the cuts of finding 23 (doc/notes/ci-time.md sections 6 to 8).
     - The clean-clone CI run, with each bench's and fault's CPU and wall time in README.
     - run: 20.5 minutes and 153.3 CPU minutes in a clean-clone run of 24ad5da on the present host, about 445 CPU minutes and 62 minutes on CI's host at that host's factor of 2.93 (README section 1)
   * - 21
     - CAL leaves the pump current out, so the bandwidth spreads 2.44 to 1 over the crossings and
       three cold starts at ff miss the logic bench's 15%.
     - serious
     - CAL measures the loop gain with the pump in it and sets the pump code from it.
     - Model bench at ss -40 C and ff 85 C with the golden logic's codes, logic bench cases with
       the pump current 31% low and 45% high.
     - open (listed as logic_bench); not built


4. Review of the CI budget
==========================

The CI budget was reviewed against a clean-clone CI run of the third landing, counting every
ngspice run where it was made. The table below holds its three findings. The figures in the
Status column come from the runs that it names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 22
     - 127 ngspice runs, 126 CPU minutes where they were made, were copied by deck text from other
       benches' runs, the bit-swap fault took 51 of its runs from the unfaulted project, and
       ``signoff run`` without make made every run, so CI did not time the sign-off that README
       names.
     - serious
     - The store of runs and the ``bench_reused`` figures are gone; every bench makes every run
       that it reads in its own folder, and nothing keeps a run for another bench, fault or
       sign-off run (doc/notes/ci-time.md section 8).
     - The clean-clone CI run with each bench's own CPU in README; ``make check`` calls
       ``signoff run`` on each configuration with no setting of its own; the unit tests of the
       pump and loop benches' runs (tests/test_pump_bench_runs.py, tests/test_loop_bench_runs.py).
     - run: the clean-clone run of 24ad5da, exit 0, with every bench's own CPU in README
   * - 23
     - The first CI budget sat below the cost of the benches with nothing copied, and only the
       model bench and the bit swap had a named cut.
     - serious
     - The cuts of the plan's budget table: a pump mismatch sample makes only the reference
       spur's runs; natiq.toml's dtc bench measures the range alone; the model and loop benches'
       DTC runs hold the codes at the middle trim with the trim step; the whole-core run shares
       the align run's warm-up. Each was checked against the longer run at one corner
       (doc/notes/ci-time.md section 8, doc/notes/dtc-runs-by-bench.md,
       doc/notes/loop-core-shared-warm-up.md).
     - README's CPU table by bench against the plan's budget table.
     - run: 151.5 bench CPU minutes here, 444 at CI's host's factor against 424; pump, vco, model and dtc over by more than 15% on that estimate, each with its next cut in doc/notes/ci-time.md section 8
   * - 24
     - The model bench cannot count fewer bands, nor fit 12 CPU minutes a corner; the DTC curve's
       segment joins at ss and ff stood 2 to 3 standard deviations from the other steps.
     - serious
     - The model bench keeps all 16 bands, its DTC run holding the codes and the middle trim
       alone. ``make dtc-joins`` runs the curve in one piece at a corner and compares it code by
       code with the segments; every segment now settles twelve periods in place of nine.
     - The model bench's CPU in README; ``make dtc-joins CORNER=ss``, recorded in
       doc/notes/dtc-runs-by-bench.md section 4.
     - run: model bench 25.6 CPU minutes over three corners here (75 at the factor, against 60); the joins within 0.034 ps at ss after the longer settling
