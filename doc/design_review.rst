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
     - ``tests/test_targets.py`` (refusal), ``tests/test_fields.py``, ``tests/test_hand_checks.py`` (C_0 against plate, fringe and sidewall terms and against the magic file).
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
     - ``tests/test_proof.py::test_extractor_reads_known_rlcg_at_lowest_grid_point`` reads a known RLCG line with G/wC = 7e-6 at 1 MHz within 0.3% in G and 1e-6 in R, L and C.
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
     - ``tests/test_kits.py``: lrlc < typical < hrhc on R, C and RC, a reordered copy in ``tests/cases/`` gives the same stack, a garbled copy fails.
   * - L5
     - Nested model files and OSDI files were not hashed, so the cache could go stale after a kit update.
     - serious
     - The deck header hashes the ngspice binary and the whole include tree with ``.spiceinit`` and the OSDI files it loads.
     - ``tests/test_spice.py``: a nested file edited in a copied kit gives a cache miss.

The review did not adopt two proposals. Writing the RC ladder as SPEF in place of the moment-matched pi was set aside, because each reduced pi is to be written as SPEF. Judging G only where G_t >= 1e-4 wC_t was set aside, because with every grid starting at 1 MHz G/wC stays above about 7e-6, where the extraction holds.
