Design review
=============

This table keeps the faults that the review of the architecture found, with the fix that was taken and what covers it now. Severity follows the review: a blocker stops the design from working at all, a serious fault gives wrong results.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - O1
     - The CI sample of every case, both resistivities, five lengths and 39 variants came to about 55 min on 2 cores for the pi models alone.
     - blocker
     - The CI sample is the narrow case with the buf_8 of each kit, and deck sizes follow measured costs.
     - Not built yet: the timing study is release 2 (pending row whirl:timing_study).
   * - O2
     - Thin-strip conformal maps put C_air of sky130 met5 narrow at 20.8 aF/um against 37.2 from a field solve, so L_inf (0.534 nH/mm) came out above L_0 (0.411 nH/mm).
     - blocker
     - C_air, C_oxo, C_ox and C_inf come from our own finite-difference solve of the thick cross-section, and the targets refuse L_inf >= L_0 or C_inf >= C_0.
     - ``tests/test_targets.py`` (refusal), ``tests/test_fields.py``, ``tests/test_hand_checks.py`` (C_0 against plate, fringe and sidewall terms, and against the magic file, which misses and is listed in ``signoff/pending``). On both kits the second checks hold the targets' C and G to the field solve with complex silicon permittivity, and R and L to the filament solve (``tests/test_second.py``, release-1 report).
   * - O3
     - The far node of the moment-matched pi gives 0.4 RC of wire delay where the line gives 0.5 RC, so it misses the mark beyond about 2.3 mm of sky130 narrow.
     - serious
     - Stated as a study result. The pi_delay points are chosen by measurement where the pi passes and the swap shows.
     - Not built yet: release 2 (pending row whirl:spef_opensta).
   * - O4
     - ``report_dcalc`` gives no wire figure and prints two digits.
     - serious
     - ``report_dcalc -digits 4`` for the driver arc and ``report_checks -unconstrained -through`` the load pin for wire delay and slew, with a parser that fails on missing rows.
     - Not built yet: release 2 (pending row whirl:spef_opensta).
   * - O5
     - G read from the two-port was 4,100% off at 1 kHz and 246% at 10 kHz.
     - serious
     - Every grid starts at 1 MHz. The proof deck reads the shunt current of each copy through its own 0 V source, so Y11 + Y21 is measured and never formed as a difference of near-equal port currents.
     - ``tests/test_proof.py::test_extractor_reads_known_rlcg_at_lowest_grid_point`` reads a known RLCG line with G/wC = 7e-6 at 1 MHz within 1e-4 in G and 1e-6 in R, L and C. The ac_proof bench of each kit (``signoff/whirl_sky130.toml``, ``signoff/whirl_sg13g2.toml``) judges G from 1 MHz up.
   * - B1
     - ngspice 45 ignores OMP_NUM_THREADS and starts two threads, which made two runs on 2 cores six times slower.
     - blocker
     - Each run folder's ``.spiceinit`` sets ``num_threads=1``.
     - ``tests/test_spice.py`` fails when a run's user time exceeds its wall time by more than 10%.
   * - B2
     - Forty sky130 driver and flip-flop copies in one deck took 1,525 MB and ran slower per copy than ten.
     - blocker
     - sky130 decks hold up to 10 variants and IHP decks one, and the pool shrinks to stay under 3 GB.
     - Not built yet: release 2 (pending row whirl:timing_study).
   * - B3
     - The whole study needed about 103 min on 8 cores.
     - blocker
     - 15 variants, two cases, substrate-independent variants run once, stage times printed by ``.ci/run``.
     - Not built yet: release 2. ``.ci/run`` prints the time of each stage now.
   * - B4
     - The CI sample alone passed 60 min on 2 cores.
     - blocker
     - One case per kit in the timing sample (O1).
     - Not built yet: release 2.
   * - B5
     - The swapped-pi fault re-ran the whole timing sample and timed out.
     - blocker
     - The reference, its twin and each pi have decks of their own, and pi_delay has its own bench.
     - Not built yet: release 2 (pending row whirl:fault_pi_caps_swapped).
   * - L1
     - Clock-to-Q could not be measured on some edges, and one failed measure voided a whole deck.
     - blocker
     - The flip-flop state is set first, D toggles between active edges, and an untriggered measure fails its own variant only.
     - Not built yet: release 2 (pending row whirl:timing_study).
   * - L2
     - G at the band's low edge, as O5.
     - serious
     - As O5.
     - As O5.
   * - L3
     - With G = Frel C no order reaches the 2% fit residual, so an order search that raises would end the G fault as a crash, which is no catch.
     - serious
     - The search stops at fixed largest orders (6 in Z, 4 in Y), keeps the best order with a printed note, and the proof always prints g_err_pct.
     - ``tests/test_proof.py::test_g_without_2pi_fault_is_caught`` and the sign-off fault g_without_2pi (caught by spec:g_error), ``tests/test_ladder.py`` (search).
   * - L4
     - sky130 resistance and capacitance corners are grouped differently in the magic file, and a reader by position takes 5.56 aF/um2 for hrhc.
     - serious
     - Blocks are selected by their variants names, the permittivity follows each corner's area capacitance, and R is cross-read against the three hd tech LEFs.
     - ``tests/test_kits.py``: lrlc < typical < hrhc on R, C and RC, a reordered copy in ``tests/cases/`` gives the same stack, a garbled copy fails. The hrhc and lrlc stacks each get their own AC proof (benches ac_proof_hrhc and ac_proof_lrlc of ``signoff/whirl_sky130.toml``). ihp-sg13g2 ships one typical ITF, whose garbled copies fail the same way.
   * - L5
     - Nested model files and OSDI files were not hashed, so the cache could go stale after a kit update.
     - serious
     - The deck header hashes the ngspice binary and the whole include tree with ``.spiceinit`` and the OSDI files it loads.
     - ``tests/test_spice.py``: a nested file edited in a copied kit gives a cache miss.

Findings of the work
--------------------

These came up while building, and changed the design as stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - W1
     - With the static-matrix C_oxo as the direct term of the flux-tube target, the target's G on sky130A narrow at 13.5 ohm cm was 1.8 times below the field solve with complex silicon permittivity at 1 MHz and 1.8 times above it at fT (comparison run of both on 2026-12-20, before the fix). Grounded silicon steals flux from the shields, so C_oxo is too small for the part that never enters the silicon.
     - serious
     - The target's direct term is now C_direct, the signal capacitance with the silicon taking no flux, and the tubes carry C_0 - C_direct at DC and C_inf - C_direct at high frequency. The paper's first-order network keeps C_oxo and C_ox from the static matrix, and now misses the 2% fit residual, so the order search takes Y order 2.
     - Second checks in ``tests/test_second.py`` on every case of both kits and in the release-1 report. The sky130A paper case still misses at 1 MHz (G ratio 0.671 in the test run of 2026-12-20) and stands in ``signoff/pending``.
   * - W2
     - ngspice's port currents at 1 MHz differ from each other by about 1e-5 of their size, so Y11 + Y21 formed from them lost G on ihp-sg13g2 narrow: 8% off at 1.1 MHz on a network whose own G was within 0.2% (proof run of 2026-12-20, before the fix).
     - serious
     - The proof deck ties each copy's reference node to ground through its own 0 V source, which reads Y11 + Y21 directly, and the section is read from tanh and sinh of the line's propagation so no near-equal numbers are subtracted.
     - ``tests/test_proof.py`` (known RLCG line, G within 1e-4 at 1 MHz).

Second review of the plan
-------------------------

A second reading of the plan raised three cases against the timing study. Each held for the plan, and none can be simulated yet because the study is not built. Their rules are in ``doc/timing_study.rst`` and each has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - With no short RC ladders in the plan, sky130 narrow at 10 mm (resistance-dominated) could only be passed by a (2, 1) ladder or the rule's RC line, so the study would name a costly model as cheapest.
     - serious
     - Plain RC ladders of 2, 4, 8 and 16 sections join the variants, run once for both resistivities.
     - Not built yet (pending row whirl:study_rc_ladders).
   * - P2
     - An Elmore SPEF with C_0 l at each end agrees with its own transistor run, misses the pass mark, drops out of sta_path as a study result, and every row passes.
     - serious
     - sta_path judges both pi models at fixed points per kit whatever the verdict, and no SPEF is written outside a model's proven range.
     - Not built yet (pending row whirl:sta_path_both_pi).
   * - P3
     - If every variant fails the training lengths of a CI group, no model is named and study_unseen judges nothing in that group.
     - serious
     - The (3, 2) ladder at the rule is always judged on the unseen lengths, and study_unseen fails on a group with no judged model.
     - Not built yet (pending row whirl:study_unseen_judged).

The review did not adopt two proposals. Writing the RC ladder as SPEF in place of the moment-matched pi was set aside, because each reduced pi is to be written as SPEF. Judging G only where G_t >= 1e-4 wC_t was set aside, because with every grid starting at 1 MHz G/wC stays above about 7e-6, where the extraction holds.
