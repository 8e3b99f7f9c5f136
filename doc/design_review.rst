Design review
=============

The plan of vindsm was reviewed before the circuit was designed, by working concrete cases through
it by hand: headroom, range, stability and start-up at the worst corner, the logic's sequences and
the CPU time of the longest run. A second reading of the plan against the specification added the
cases marked R2. Each finding below gives the failing case, its severity, the fix (or the reason for
none) and the test or run that covers it. A case whose part is not built yet names the later work
that will cover it and stands in ``signoff/pending``.

Figures in rows 1 to 12 and R2-1 to R2-3 are hand calculations on the plan. Figures in rows C-1 to
C-4 come from schematic simulations of the named benches in work folders during the first-cut
design, before commit 7b5fb2f; C-5 to C-7 name their own runs. The rows' figures in CI are in the README's
results table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The passive adder divides y by about 4.9, so a comparator offset sigma of 10 mV is 49 mV at
       y, and the worst-case no-overload amplitude falls to -4.8 dBFS at 3 sigma.
     - Serious
     - Comparator offset sigma held to 5 mV at its input. The model judges the no-overload amplitude
       by simulation with every threshold moved by 3 sigma both ways.
     - ``comparator_offset`` (30 fixed-seed samples at tt). The model's ``overload_free`` row is
       not built yet (pending).
   * - 2
     - At about 2.6 s of ngspice time per clock, one long whole-modulator run did not fit CI.
     - Serious
     - Each DC level is its own run of 12 + 64 clocks (16 + 128 until the chopper-stabilised OTA1
       tripled the time a clock), spread over the cores, at reltol 1e-3 with KLU, and circuit
       faults aim at block benches. One clock was timed at tt: 3.6 CPU s alone,
       4.6 to 4.8 s and 3.4 to 3.5 s with 8 runs at once in two CI runs.
     - The per-clock time in ``doc/notes/modulator-run-time.md`` and the CI time in the README.
   * - 3
     - At 0 and ±0.3 V the integrators swing least; limit cycles near ±0.2 V of the inner DAC levels
       swing x1 to 0.19 V and x2 to 0.14 V.
     - Serious
     - ``mod_dc`` runs -0.3, -0.21, 0, 0.18 and 0.3 V, levels that keep large swings with 5 mV of
       offset either way.
     - ``int1_swing``, ``int2_swing``. The model's fine DC sweep is not built yet (pending).
   * - 4
     - A switched-capacitor CMFB reaches its control node only through capacitors, so .op, .dc and .ac
       leave it floating, and an open-loop PSRR over mismatch drives samples into triode.
     - Serious
     - A short transient settles the CMFB and its control node is then held through a large
       inductor. The differential loop is closed at DC through a large inductor.
     - ``ota1_loop``, ``ota2_loop``, ``ota1_gain``, ``ota1_psrr``, each printing its output
       common mode (``vocm``).
   * - 5
     - In phase 1 OTA2 drives only the adder branch with a feedback factor near 0.95, so a design
       that just meets 60 degrees in phase 2 keeps about 24 degrees while the adder reads x2.
     - Serious
     - ``ota2_loop`` reports the worse of both phase networks, and OTA2 is compensated for phase 1.
     - ``ota2_phase_margin``.
   * - 6
     - A beta multiplier's current rises as its resistor falls, so slow transistors with bcs passives
       give the most current and the least stack headroom, which a slow corner with wcs passives
       hides.
     - Serious
     - ss_cold carries bcs passives and ss_hot wcs passives. The crossings outside CI are run once
       and recorded.
     - Every row at ss_cold. The crossings record is not made yet (pending).
   * - 7
     - An NMOS StrongARM with its inputs at 0.6 V is below threshold at ss_cold (0.62 to 0.68 V at
       -40 C), so decisions take 3 to 26 ns.
     - Serious
     - PMOS-input StrongARMs, adder top plates reset to refn, threshold taps near refn.
     - ``comparator_decision`` at every corner, and ``dc_tracking`` at ss_cold.
   * - 8
     - With an rsil bias resistor (3100 ppm/K) OTA1 slows to 66 to 76 ns at ss_hot.
     - Serious
     - The beta multiplier uses rppd (170 ppm/K), and OTA1 aims at a 30 MHz loop bandwidth at tt.
     - ``ota1_settling`` at ss_hot.
   * - 9
     - 30 µA of ladder current through 50 Ω at each reference shrank the full scale by 3 mV, three
       quarters of the tracking limit at ±0.424 V.
     - Serious
     - Ladder of 60 kΩ or more with decoupled taps, references through 20 Ω in every bench.
     - ``dc_tracking``, ``peak_tracking``. The model's reference-drop term is not built yet.
   * - 10
     - At ss_cold the comparator, the XSPICE default delays and the driver add to about 6 ns against
       the 5 ns gap, so a changed count first swings a unit the wrong way.
     - Minor
     - The DAC drivers wait for ``ready``, the AND of the three decision-valid bits computed in the
       logic so that it arrives no earlier than the selection, with phase 2 delayed by 10 ns as a
       backstop. Every bridge and d_cosim delay is set explicitly.
     - ``ota1_settle`` with the DAC drive 8 ns after phase 1 falls, and the whole modulator.
   * - 11
     - HD2 and HD3 at -89 dBc each add to 1.1e-10 V², not the 0.6e-10 V² budgeted.
     - Minor
     - Each harmonic under -92 dBc.
     - The model's distortion term and the long transistor spectrum, not built yet (pending).
   * - 12
     - Two 92.7 ns phases and two 5 ns gaps exceed the 195.3 ns period, and comparators fired after
       the 1 ns input-side delay.
     - Minor
     - Phases of 92.6 ns, and comparators fire on the undelayed phase 1 edge.
     - The clock sources of every bench.
   * - R2-1
     - The SNDR model has no OTA noise or distortion term and the noise budget has no flicker term.
       300 nV/√Hz of flicker noise at 1 kHz adds 4.8e-10 V² in band (integrating 1/f from 100 Hz to
       20 kHz), which takes the circuit to 77.3 dB while the model still reports about 83 dB.
     - Serious
     - The model gets OTA thermal and flicker noise from a .noise run at each corner, labelled an
       estimate, and a distortion term from simulated switch and OTA nonlinearity. The flicker
       noise gets its own budget line.
     - The model, not built yet (pending).
   * - R2-2
     - A start-up time measured against the current's own final value reads near zero when the beta
       multiplier stays in its zero-current state.
     - Serious
     - ``bias_startup`` measures against the intended current from an operating point seeded in the
       live state at the same corner, and prints no figure when that current is outside its design
       range or is never reached.
     - ``bias_startup``, and the planted fault ``tests/cases/bias_without_startup.patch``
       (start-up pull-down commented out), which the sign-off's faults check applies to a copy;
       in the CI run of commit cc0589a the row gave no figure at ss_cold, and the core started
       without the pull-down at the other three corners. In the faults check of the CI run of commit
       299b7dd the patched core settled at 0.22 to 0.33 nA at ss_cold (schematic).
   * - R2-3
     - The bias current and saturation voltages are largest at slow transistors, 105 C and bcs
       passives, a case that neither ss_cold (cold) nor ss_hot (wcs) reaches; OTA1's output stack
       can lose its gain there.
     - Serious
     - The crossing ss, 1.08 V, 105 C with bcs passives is run by rows of the project's own, and
       the output stacks are sized for it.
     - ``ota1_dc_gain_hot_bcs``, ``ota1_settling_hot_bcs``, ``bias_startup_hot_bcs``.
   * - C-1
     - A single-stage PMOS StrongARM with the threshold pair beside the input pair reached 5.6 to
       6 mV of offset sigma within the 2 ns and 3 ns decision budget, because its input pair enters
       triode before the latch engages on 1.08 V.
     - Serious
     - The comparator is a PMOS preamplifier carrying both pairs, followed by an NMOS StrongARM
       latch, the SR latch and the decision-valid logic. This changes the plan's single-stage
       StrongARM.
     - ``comparator_offset``, ``comparator_decision``.
   * - C-2
     - With the threshold pairs on ladder taps near refn, the outer quantizer thresholds came out at
       ±0.33 to ±0.38 V instead of ±0.4 V, because the top plates and the taps sat at common modes
       70 to 140 mV apart and the pairs' gain ratio moved with them.
     - Minor
     - Each threshold input sits on a replica of a third of the adder, reset to refn with the top
       plates, its bottom plate switched from vcm to a ladder tap at vcm ±45.5 mV.
     - ``quantizer_low_threshold``, ``quantizer_mid_threshold``, ``quantizer_high_threshold``.
   * - C-3
     - The plan held that ss_cold with bcs passives gives the beta multiplier its largest current.
       In the circuit the current rises with temperature, from 7.7 µA (ss_cold) to 13.2 µA (ss,
       105 C, bcs) for OTA1's share, so the hot crossing with bcs passives is the worst headroom.
     - Serious
     - The statement is corrected here, and the hot crossing with bcs passives runs as rows of the
       project (R2-3).
     - ``ota1_dc_gain_hot_bcs``, ``bias_startup_hot_bcs``.
   * - C-4
     - The d_cosim model drops an output change when two input events that each change an output
       fall inside one analog timestep, so the DAC can apply a different count from the code.
     - Serious
     - ``ready`` (the AND of the three decision-valid bits, forced low while the phase 1 clock is
       high) gates the selection, so the logic's outputs change only at two instants a clock, each
       from one input event. The comparator's decision-valid rises only after both q and qb hold
       the decision.
     - ``dac_code_agreement``: ``mod_dc`` counts the clocks whose x1 step differs by more than
       50 mV from the step that the code asks for (``dac_errors``), at every level and corner.
   * - C-5
     - Between the opening of the phase 2 bottom-plate switches and the closing of the phase 1
       ones (about 5 ns) the adder's bottom plates float, so when the comparators reset at the
       start of phase 1 both top plates follow the preamplifier's channel down to -0.40 V for
       about 1 ns (``quant_levels`` deck with the top plates saved, schematic, tt, run in a work
       folder on 2026-12-23). The reset switches to refn then see 0.4 V gate-to-source and the
       junctions 0.4 V forward bias, so charge can leak onto the top plates, most at 105 C. The
       same run shows the shared vcm node moving by 25 mV (0.599 to 0.625 V) as the bottom plates
       return to it.
     - Minor
     - The comparator clock rises only after p1d (a NAND of phase 1 and p1d in ``clockgen``), so
       the kickback meets driven bottom plates. The lowest top plate over the ``quant_levels``
       staircase is 0.0017 V at tt and 0.034 V at ss_cold (schematic, ``signoff sim`` in a work
       folder, doc/notes/quantizer-top-plate-dip.md).
     - ``quantizer_top_plate`` (``quant_levels.top_min_v`` at least -0.1 V at every corner), with
       ``quant_levels`` now clocked by ``clockgen``.
   * - C-6
     - The DWA logic's output bridge drove an unknown output at vdd/2. With sel and ready at 0.6 V a
       DAC driver decodes whatever its gate thresholds read and draws 26 µA of crowbar current
       (operating point of one ``dacdrv`` at tt, schematic, run in a work folder on 2026-12-23).
     - Minor
     - An unknown output is driven to 0. With sel and ready low every driver applies code 0 on
       p2late through its break-before-make interlock, as for a late decision, and draws no static
       current. The Verilator model gave defined outputs from t = 0 in a bridge-only run, so the
       unknown level would come from a logic model with unknown states, such as a four-state one
       before its reset.
     - ``mod_powerup``, which starts the modulator from a zero supply with the logic in reset.
   * - C-7
     - The whole modulator was started only with vdd present at t = 0, and ``bias_startup`` loaded
       the bias with two PMOS diodes instead of the OTA branches it feeds.
     - Minor
     - ``mod_powerup`` ramps vdd from zero in 1 µs with the clocks running and releases the logic
       reset 10 µs after the ramp. The modulator converted from the first clock after the release
       at tt and ss_cold. ``bias_startup`` now loads the bias with OTA1, its chopper and OTA2,
       clocked from t = 0, and gave 2.66 µs at tt and 4.46 µs at ss_cold (schematic, ``signoff
       sim`` in a work folder, doc/notes/modulator-power-up.md).
     - ``powerup_clocks`` (at most 20 clocks, tt and ss_cold), ``bias_startup``,
       ``bias_startup_hot_bcs``.

Review of the first circuit
---------------------------

The first whole circuit was reviewed after it landed, from its netlists, its benches and the
waveforms of whole-modulator runs. The findings below are FC-1 to FC-8 of that review. Their
figures name the runs that made them; the rows' figures in CI are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - The first-cut OTA1's flicker noise alone gave 1.1e-9 V² in the 20 kHz band at tt (1.2e-9
       in the review's own estimate), against 7.1e-10 V² for all noise at 78 dB.
     - Serious
     - OTA1 is chopped at fs/2 at its input, fold, top and booster nodes by the ``chopgen``
       divider, which toggles as p2d falls (doc/notes/ota1-chopper-noise.md,
       doc/notes/chopper-toggle-timing.md).
     - ``ota1_noise`` (project row, at most 1.2e-10 V² at every corner, an estimate from .noise),
       and ``chopper_overlap``, ``chopper_period``, ``chopper_delay`` on ``chop_timing``.
   * - FC-2
     - The sampled white noise was 1.5e-10 V² at tt (1.9e-10 in the review's estimate), because
       the folding sinks carried more gm than the input pair.
     - Serious
     - Pair at 35 µA a side and gm/ID 19, sinks at gm/ID 12 on L 2 µm, 0.75 pF on each output to
       hold the closed-loop bandwidth to what the 70 ns settling needs.
     - ``ota1_noise`` (its ``white_v2`` figure), ``ota1_settling``.
   * - FC-3
     - The first-cut OTA1's offset sigma of 1.6 mV reached 0.56 %FS in its worst sample, and
       ``dc_tracking`` runs without mismatch.
     - Serious
     - Chopping moves the offset to fs/2. ``int1_offset`` runs integrator 1 with its switches,
       its chopper and DAC codes that cancel over four clocks, and reads the input-referred drift.
     - ``int1_offset`` (project row, mean ± 3 sigma within ±0.5 %FS over 30 fixed-seed samples at
       tt, untrimmed).
   * - FC-4
     - A -6 dBFS sine stopped the whole-modulator run with 'timestep too small' at tt. With the
       extracted OTA1 a DC run at -0.21 V stopped the same way after 100 clocks.
     - Serious
     - A 1 TOhm shunt on every node let that run finish, but CI then stopped 8 of 20 DC runs at
       every corner, with the schematic OTA1 too. The decks now keep XSPICE's trtol of 1 in place
       of 7, and the runs that had stopped ran through at twice the time points. The review's sine,
       run again at tt with trtol 1 on the present circuit, ran its 600 clocks to the end with
       every integrator step following its code (doc/notes/modulator-timestep-trtol.md).
     - ``ramp_dac_agreement`` and ``ramp_tracking`` on ``mod_ramp``: the whole modulator at tt on a
       -0.45 to +0.45 V ramp through every threshold, which must reach its end.
   * - FC-5
     - At each charge transfer x1 first moved about 0.23 V the wrong way, so ``int1_swing`` passed
       by 11 mV.
     - Serious
     - The chopper-stabilised OTA1 carries 0.75 pF on each output and a pair of nearly twice the
       first cut's gm, which holds x1 back while the pair takes over the summing nodes: at tt on
       the extracted OTA1 the largest x1 over the five levels is 0.298 V
       (doc/notes/integrator1-kick.md). A limiter in the DAC references was drafted and not taken,
       because it costs settling time.
     - ``int1_swing`` (at most 0.4 V, with at least 0.36 V wanted for margin).
   * - FC-6
     - The comparator rows hold the bottom-plate switches on, so they describe the comparator
       outside its circuit.
     - Serious
     - ``comp_quant`` searches each of the three comparators' thresholds inside the quantizer,
       clocked by the clock generator, and times decision-valid at 1 mV. Over 30 fixed-seed
       samples the middle comparator's offset sigma is 4.60 mV at tt and 4.61 mV at ss_cold,
       against 3.88 mV outside the circuit (doc/notes/comparator-in-quantizer.md). The model's
       overload check moves every threshold by 3 sigma of that figure, both ways.
     - ``comparator_offset``, ``comparator_offset_low``, ``comparator_offset_high`` (30 samples at
       tt and ss_cold), ``comparator_decision`` and the quantizer threshold and top-plate rows, all
       on ``comp_quant``; ``overload_free``.
   * - FC-7
     - The adder top plates dipped to -0.40 V for about 1 ns at the start of phase 1.
     - Minor
     - The comparator clock rises only after p1d (row C-5).
     - ``quantizer_top_plate``.
   * - FC-8
     - The modulator was only started with vdd present at t = 0, the logic bridges drove sel and
       ready at vdd/2 before reset, ``bias_startup`` loaded the bias with diodes, and ``ota1_psrr``
       sees the supply through the OTA alone.
     - Minor
     - ``mod_powerup``, an output bridge that drives unknown outputs low, and ``bias_startup`` on
       the real OTA branches (rows C-6 and C-7). The model bench runs integrator 1 with its
       switches, DAC drive and chopper on a supply 20 mV higher, with the clock and DAC drive
       levels following it, and takes the ripple term from the change of its input error.
     - ``powerup_clocks``, ``bias_startup``, ``bias_startup_hot_bcs``, ``sndr_ripple`` (stretch).

Review of the model, logic and layout
-------------------------------------

The project was reviewed again after the model, the DWA logic and the datasheet landed (commit
614cf9a). The findings below are MR-1 to MR-6 of that review. MR-3 and MR-5 go beyond the
specification (a dither mode, and a transistor sine against the model). Their figures name the
runs that made them; the rows' figures in CI are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR-1
     - A whole-modulator clock cost 11 to 16 CPU s, and CI ran 77 to 101 of its 120 minutes, so
       ``model_agreement`` and the model's planted fault had no room. 90% of a run is device
       evaluation, and Magic's netlist of OTA1 simulates 203 MOS (one a finger, tied dummies
       too) against 65 in its schematic.
     - Serious
     - Every bench simulates OTA1 from Magic's extraction with its parallel fingers merged and
       its tied dummies dropped (``layout/merge_extracted.py``, given to both configurations as
       ``extracted``; every capacitor kept, LVS matched). The kit's PSP model gives four separate
       1 um fingers 23% more gate capacitance than one 4 um device of four fingers, so the merged
       netlist is also the form the model is written for. ``bias_startup`` lets its step grow to
       5 ns on the 100 us ramp. The 13-clock ``mod_dc`` deck at tt ran 140 s against 177 s, and
       ``bias_startup`` at ss_cold 264 s against 632 s (doc/notes/ci-run-time.md).
     - The before-and-after table in doc/notes/ci-run-time.md and the CI time in the README;
       ``ci-time`` in ``signoff/pending`` while CI runs over 60 minutes.
   * - MR-2
     - At ss_hot the lower comparator inside the quantizer decided high at -9.26 mV and low at
       -8.23 mV depending on its previous decision, so ``comparator_decision`` had no figure there
       and the comparator term took the model's SNDR margin at ss_hot to 0.65 dB.
     - Serious
     - No node of the comparator holds the decision: saved at ss_hot 0.5 ns before the clock
       falls, every node up to the set and clear inverters agreed within 0.1 mV after a high and
       after a low decision. The testbench's ladder taps started near zero, because cap_cmim's
       inner node ignores the ``.ic`` on its terminal, and the thresholds drifted over the first
       six clocks while the lower comparator was searched. ``comp_quant`` now starts the inner
       nodes at their taps and searches each threshold after a low and after a high decision
       (doc/notes/comparator-hysteresis-tap-start.md). The comparator is unchanged.
     - ``comparator_hysteresis`` (project row, at most 0.25 mV at every corner),
       ``comparator_decision`` at every corner, and the model's ``sndr`` and
       ``sndr_mismatch_min_db`` at ss_hot.
   * - MR-3
     - The loop's own tones cost SNDR at and below the test level (72.9 dB at -12 dBFS at tt) and
       leave an idle tone of -75.0 dBFS near the inner DAC level.
     - Serious
     - Beyond the specification: a dither mode, pin ``dither_en``. A 16.2 fF cap_cmim on each adder
       top plate, a sixth of the u capacitor, steps its bottom plate from vcm to refp or refn in
       phase 1 by one bit of a 15-bit LFSR in the DWA logic (x^15 + x^14 + 1), which is +-100 mV at
       y; each threshold replica carries a third of that capacitance, so the thresholds stay in
       place. The model reads the same sequence and the capacitor sizes from the schematic. The
       mode stays off by default, because with it the model's overload-free level falls to
       about -12 dBFS (doc/notes/dither-overload.md, ``dither-default`` in ``signoff/pending``).
     - ``dither_tone`` (project row, the largest tone over the fine DC sweep with the mode on at
       most -85 dBFS at every corner), the model bench's SNDR from -40 to -3 dBFS with the mode on
       and off, ``dither_seed`` (reset test), ``dwa_bench`` and its planted wrong tap.
   * - MR-4
     - The model's clock jitter was an assumed 10 ps of external clock, and the clock buffers'
       own jitter was not simulated.
     - Minor
     - ``clock_jitter`` runs .noise on the phase 1 path from the pin to p1 with each of its four
       stages in turn at its switching point, refers each stage's own noise to its input and
       divides it by that input's slew on the sampling edge. The model bench runs it at its corner
       and adds it to the external 10 ps in quadrature, and prints both parts and their terms
       apart. It reads 0.08 ps at tt and 0.51 ps at ss_cold, the largest (``signoff sim`` of
       clock_jitter, schematic, an estimate from .noise).
     - ``jitter_clock_path_ps`` and ``term_clock_path_jitter_v2`` of the ``model`` bench at every
       corner; ``tests/test_clock_jitter_post.py``.
   * - MR-5
     - No transistor run checks the model on a sine: ``model_agreement`` compares mean codes at DC.
     - Minor
     - Beyond the specification: ``make sine-match`` runs the transistor modulator at tt on a
       -6 dBFS sine for 664 clocks and the model on the same input samples with its noise terms
       off, and compares both after a sinc-cubed decimator by 64. On commit efd4672 the eight
       decimated samples differed by at most 0.131 mV (0.079 mV rms) on a 272 mV peak.
     - ``doc/sine_match.txt`` and the datasheet, outside CI; ``tests/test_sine_match.py``.
   * - MR-6
     - ``model/benchlink.py`` imported the bench script ``benches/mod_post.py`` for full scale and
       integrator gain, so the product model depended on a post script.
     - Minor
     - The model owns its full scale, integrator gain and DC estimate in ``model/estimate.py``, and
       ``benches/mod_post.py`` imports them from it.
     - ``tests/test_mod_post.py``, ``tests/test_model.py``, ``tests/test_model_match.py``.
