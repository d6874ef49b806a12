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
     - The timing bench of each sign-off configuration runs that sample (``python3 -m whirl bench timing``). Its measured cost is in ``doc/timing_study.rst``.
   * - O2
     - Thin-strip conformal maps put C_air of sky130 met5 narrow at 20.8 aF/um against 37.2 from a field solve, so L_inf (0.534 nH/mm) came out above L_0 (0.411 nH/mm).
     - blocker
     - C_air, C_oxo, C_ox and C_inf come from our own finite-difference solve of the thick cross-section, and the targets refuse L_inf >= L_0 or C_inf >= C_0.
     - ``tests/test_targets.py`` (refusal), ``tests/test_fields.py``, ``tests/test_hand_checks.py`` (C_0 against plate, fringe and sidewall terms and against magic's met5 coefficients with the fringe shielding of magic's extractor, and C_air against a conformal map). On every case of both kits the second checks hold the targets' C and G to the field solve with complex silicon permittivity, and R and L to the filament solve (``tests/test_second.py``). The sky130A paper case misses and is listed in ``signoff/pending``.
   * - O3
     - The far node of the moment-matched pi gives 0.4 RC of wire delay where the line gives 0.5 RC, so it misses the mark beyond about 2.3 mm of sky130 narrow.
     - serious
     - Stated as a study result. The pi_delay points are chosen by measurement where the pi passes and the swap shows.
     - Bench ``pi_delay`` at the points of ``whirl/pi_points.csv`` and the sign-off fault ``pi_caps_swapped``, which must fail ``spec:pi_delay`` on both kits. The pi search of commit 2f44b45 found the moment-matched pi at ratio 0.91 at 2.5 mm and 1.32 at 3 mm of sky130A narrow with buf_8.
   * - O4
     - ``report_dcalc`` gives no wire figure and prints two digits.
     - serious
     - ``report_dcalc -digits 4`` for the driver arc and ``report_checks -unconstrained -through`` the load pin for wire delay and slew, with a parser that fails on missing rows.
     - Not built yet (pending row whirl:spef_opensta).
   * - O5
     - G read from the two-port was 4,100% off at 1 kHz and 246% at 10 kHz.
     - serious
     - Every grid starts at 1 MHz. The proof deck reads the shunt current of each copy through its own 0 V source, so Y11 + Y21 is measured and never formed as a difference of near-equal port currents.
     - ``tests/test_proof.py::test_extractor_reads_known_rlcg_at_lowest_grid_point`` reads a known RLCG line with G/wC = 7e-6 at 1 MHz within 1e-4 in G and 1e-6 in R, L and C. The ac_proof bench of each kit (``signoff/whirl_sky130.toml``, ``signoff/whirl_sg13g2.toml``) judges G from 1 MHz up.
   * - B1
     - ngspice 45 ignores OMP_NUM_THREADS and starts two threads, which made two runs on 2 cores six times slower.
     - blocker
     - Each run folder's ``.spiceinit`` sets ``num_threads=1``.
     - ``tests/test_spice.py`` reads back the thread count that ngspice holds during a run (row R8).
   * - B2
     - Forty sky130 driver and flip-flop copies in one deck took 1,525 MB and ran slower per copy than ten.
     - blocker
     - sky130 decks hold up to 10 variants and IHP decks one, and the pool shrinks to stay under 3 GB.
     - ``whirl/study.py`` (up to five benches a sky130A deck, which measured cheaper than ten, and one an ihp-sg13g2 deck), ``tests/test_spice.py`` (pool sizes and the memory limit). Each run's peak is measured on the ngspice process itself, and a peak above the deck's estimate stops the bench.
   * - B3
     - The whole study needed about 103 min on 8 cores.
     - blocker
     - 15 variants, two cases, substrate-independent variants run once, stage times printed by ``.ci/run``.
     - Not built yet: the whole study is not run (pending row whirl:study_whole), so its budget is not measured. ``.ci/run`` prints the time of each stage.
   * - B4
     - The CI sample alone passed 60 min on 2 cores.
     - blocker
     - One case per kit in the timing sample (O1).
     - One case per kit in the CI sample, as built. The timing benches took 740 s (sky130A) and 486 s (ihp-sg13g2) on 2 cores in ``.ci/run`` at commit 58c83a6, above the plan's 8 min for the sample. With the model section, the larger steps and one bench a deck (``doc/timing_study.rst``, "Step control"), their command logs in ``.ci/run`` at commit 9a165ca span 237 s and 407 s, with the pi_delay bench beside them, and the whole run took 2005 s.
   * - B5
     - The swapped-pi fault re-ran the whole timing sample and timed out.
     - blocker
     - The reference, its twin and each pi have decks of their own, and pi_delay has its own bench.
     - Each pi, reference and twin has a deck of its own and ``pi_delay`` is its own bench, so the fault copy re-runs the two moment-matched pi decks of each kit (31 s on one core for sky130A).
   * - L1
     - Clock-to-Q could not be measured on some edges, and one failed measure voided a whole deck.
     - blocker
     - The flip-flop state is set first, D toggles between active edges, and an untriggered measure fails its own variant only.
     - ``tests/test_testbench.py`` (edge sequences, Q after each edge, a failed measure fails only its figure), ``tests/test_spice.py`` (an optional measure that fails leaves the deck and the other measures).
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
     - The target's direct term is now C_direct, the signal capacitance with the silicon taking no flux, and the tubes carry C_0 - C_direct at DC and C_inf - C_direct at high frequency. The first-order network of "Modeling Methodology for On-Chip Coplanar Transmission Lines over the Lossy Silicon Substrate" (section "Modeling the parallel (Y) element") keeps C_oxo and C_ox from the static matrix, and now misses the 2% fit residual, so the order search takes Y order 2.
     - Second checks of every case of both kits in ``tests/test_second.py`` and, since row R2, in the release-1 report. The sky130A paper case still misses at 1 MHz (G ratio 0.671 in the test run of 2026-12-20) and stands in ``signoff/pending``.
   * - W2
     - ngspice's port currents at 1 MHz differ from each other by about 1e-5 of their size, so Y11 + Y21 formed from them lost G on ihp-sg13g2 narrow: 8% off at 1.1 MHz on a network whose own G was within 0.2% (proof run of 2026-12-20, before the fix).
     - serious
     - The proof deck ties each copy's reference node to ground through its own 0 V source, which reads Y11 + Y21 directly, and the section is read from tanh and sinh of the line's propagation so no near-equal numbers are subtracted.
     - ``tests/test_proof.py`` (known RLCG line, G within 1e-4 at 1 MHz).

Second review of the plan
-------------------------

A second reading of the plan raised three cases against the timing study. Each held for the plan. Their rules are in ``doc/timing_study.rst``.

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
     - Built: ``rc_2`` to ``rc_16`` in the plan of ``whirl/study.py``, run once for both resistivities (``tests/test_study.py``).
   * - P2
     - An Elmore SPEF with C_0 l at each end agrees with its own transistor run, misses the pass mark, drops out of sta_path as a study result, and every row passes.
     - serious
     - sta_path judges both pi models at fixed points per kit whatever the verdict, and no SPEF is written outside a model's proven range.
     - Not built yet (pending row whirl:sta_path_both_pi). The pi_delay row already judges both pi models at fixed points.
   * - P3
     - If every variant fails the training lengths of a CI group, no model is named and study_unseen judges nothing in that group.
     - serious
     - The (3, 2) ladder at the rule is always judged on the unseen lengths, and study_unseen fails on a group with no judged model.
     - Built: ``ladder_32_rule`` is judged on the unseen lengths of every group, and ``timing.unseen_err_ratio`` is not computed for a group with no judged model (``tests/test_study.py``).

The review did not adopt two proposals. Writing the RC ladder as SPEF in place of the moment-matched pi was set aside, because each reduced pi is to be written as SPEF. Judging G only where G_t >= 1e-4 wC_t was set aside, because with every grid starting at 1 MHz G/wC stays above about 7e-6, where the extraction holds.

Review of release 2
-------------------

After release 1 landed, the release-2 plan was worked through with stand-in decks and Liberty subsets in ngspice 45, Yosys 0.69 and OpenSTA 3.1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - Yosys cannot map a Johnson counter onto a three-cell library: ``abc -liberty`` refuses sky130A's ("only 2 cell classes") and warns on ihp-sg13g2.
     - blocker
     - ``dfflibmap -liberty``, then ``$_NOT_`` and ``$_BUF_`` mapped onto the library's own inverter and buffer with ``techmap``.
     - ``tests/test_mapping.py`` maps the counter onto both written libraries and times it with OpenSTA. It fails on any warning, an unmapped cell or a netlist without a flip-flop.
   * - S2
     - ``report_checks -through`` the load pin shows one path, often the flip-flop's own clock-to-Q path, so no wire delay is read.
     - blocker
     - ``report_checks -unconstrained -from`` the input port ``-rise_to`` and ``-fall_to`` the CLK pin, with a parser that checks start, end and both edges.
     - ``sta/dcalc.tcl`` and its parser in ``whirl/dcalc.py``, run by bench ``sta`` (rows sta_dcalc, sta_path and sta_wire). ``tests/test_dcalc.py`` feeds the parser captured reports with a garbled line, a missing arc, a missing path, a missing row, and a path that starts or ends elsewhere or at the wrong edge, and each fails.
   * - S3
     - The dense reference and its twin were costed as ordinary runs, and a twin that kept every vector would need 2 to 3 GB.
     - blocker
     - The twin runs once per kit, case and resistivity at the longest training length of the class, with both drivers and both input transitions. Every deck saves only its measured nodes, and the pool's memory estimate counts each line's unknowns and the saved vectors over the window.
     - Bench ``timing`` (``timing.reference_change_ratio``, spec row reference_converged). The measured peak of every deck is held to its estimate in each run.
   * - S4
     - The LTRA peer shares the measure lines with the reference, so a swapped edge or a wrong slew threshold would pass unseen.
     - serious
     - The template's measurements are held to a single-pole hand bench, the same bench behind an inverting source, and a second clock-to-Q simulation whose measure lines are written in the test.
     - ``tests/test_measurements.py`` and the sign-off faults ``output_edge_input_sense`` and ``slew_10_90``. ``python3 -m whirl clock-to-q`` holds the study's clock-to-Q to the sign-off's own CLK-to-Q simulation of our library at the same slew and load, after every sign-off run in ``make test``. It also requires the other Q edge to lie outside the allowance. Its first run found that the study's first clock edge on sg13g2_dfrbp_1 came 107 ps after RESET_B rose, inside the recovery time, which pushed the clock-to-Q rise out to 363.9 ps where the sign-off read 324.0 ps. The first clock edge now waits 0.5 ns more, against a recovery time of at most 129 ps where RESET_B rises fast.

Review of the release-2 completion
----------------------------------

After the study core and the Liberty landed, the rest of release 2 (SPEF and OpenSTA, the whole study, corners and budgets) was worked through with OpenSTA 3.1 on the committed libraries and hand-written SPEFs of the fixed pi points.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - T1
     - At every fixed pi point the wire is about 2% of the arrival, so the two 10% rows cannot see it. On ihp-sg13g2 ``buf_8``, 2.5 mm, moment-matched pi, a SPEF with the resistance a thousand times low and one with the capacitances on swapped nodes each passed them.
     - major
     - Row sta_wire holds OpenSTA's wire delay to the same pi's transistor-level wire delay within 5% or 2 ps, and a test holds it at that point to R_pi (C_far + C_pin) = 9.977 ohm times 0.4032 pF = 4.02 ps within 5%.
     - ``test_wire_delay_against_the_hand_figure`` in ``tests/test_dcalc.py``. ``tests/faults/spef_r_low.patch`` and ``tests/faults/spef_caps_swapped.patch``, applied to a copy by ``test_planted_spef_faults_fail_the_hand_check``, each fail it. The same patches took sta.wire_err_ratio to 3.18 and 2.04 on sky130A and to 2.52 and 1.62 on ihp-sg13g2 (runs of 2026-12-21 in a patched copy).
   * - T2
     - The whole study was costed by the variant rate alone, 7% inside its budget, while references, peers and twins cost 3 to 12 times a variant.
     - major
     - The study is costed per kind of bench and length class, its budget restated from the first whole run, and the cost of a bench is the performance target.
     - Belongs to the whole study (pending row whirl:study_whole). The largest step per bench and its test are in "Step control" of ``doc/timing_study.rst``.
   * - T3
     - Every kit header gives ``process : 1``, so a reader that took the process from it would run typical devices at the slow corner's voltage and temperature.
     - medium
     - A corner table in the code names the Liberty, the model section and the sign-off process, and only voltage and temperature come from the header.
     - Belongs to the corner work, not built yet. The study and the libraries run the typical corner only, and the timing benches refuse a sign-off run that asks for another.
   * - T4
     - A SPEF check inside the bench would stop on the fF fault's total of 229.2 against 0.2292 before it printed a figure, and a crash is no catch.
     - minor
     - The checks of the file run in pytest, and the fault fails sta_dcalc by value.
     - ``tests/test_spef.py``: OpenSTA reads every written SPEF with no warning, each ``*D_NET`` has ``*CONN``, ``*CAP`` and ``*RES``, and its total equals the pi's capacitance sum. Planted files without ``*RES`` or ``*CONN``, with a wrong total or with fF under pF each fail those checks. The sign-off fault ``spef_ff_units`` fails sta_dcalc on both kits.

Findings of the timing work
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - W3
     - With one fixed window per edge, the CLK pin of sky130A at 4 mm was still 1.3% short of the rail (``buf_8``) and 5% short (``clkinv_4``) when the next edge began, which moved the next falling driver delay by 4.2 ps and 69 ps (runs of 2026-12-20).
     - serious
     - Each window follows the settle time measured for its kit, driver, edge and length, and every node must be within 0.1% of the supply at the end of each window but the last.
     - ``tests/test_testbench.py`` (the settle check, just inside and just past its bound), and every bench of the timing and pi_delay runs.
   * - W4
     - The peak memory that ``wait4`` reports for an ngspice run counted the Python process it was forked from: 236 MB for a one-bench sky130A deck run from pytest, against 80 MB from a small pool worker.
     - serious
     - A bare Python interpreter forks each ngspice run and writes that child's own usage next to the deck, so the large process that runs the pool never shows in the figure.
     - ``tests/test_spice.py``.

Review of release 1
-------------------

Reading the release-1 code and probing it found eight faults in what it measured and claimed. The figures below are from our runs of 2026-12-20 with fT at 25 C unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - The proof takes the N-th root of the line's ABCD, so it returns one section's Z and Y whatever the section count. The sky130A narrow line at 1 ohm cm cut into one section instead of eight gives the same worst errors (R 0.156%, L 0.280%, C 0.000%, G 0.001%) while its distributed reading is R +459.9% off at fT. The README said the runs recover R, L, C and G "of the synthesized line".
     - serious
     - The README, the report and ``doc/proof.rst`` say that the 5% proof is the per-section reading, which checks the synthesized networks and their netlist, and that the distributed reading carries the segmentation error of the rule. The report gives the distributed reading at fT at 20, 40 and 80 sections a wavelength and the fewest that meet 5% in R, L and C and 5% or 0.1% of abs(Y) in G: 40 on every sky130A line, 20 or 40 on ihp-sg13g2. At the rule's 20, 9 of 12 lines miss (worst R +7.928% on sky130A paper at 1 ohm cm, G -219.4% on ihp-sg13g2 narrow at 13.5 ohm cm where that is 0.1218% of abs(Y)).
     - Pending row whirl:proof_distributed_rule, ``tests/test_proof.py`` (the distributed bounds just inside and just past, the fewest density in both orders, bad input, and the listed miss from both kits' proof lines).
   * - R2
     - The report ran the second checks of the narrow case only, so the listed miss of the sky130A paper case (G ratio 0.671 at 1 MHz) never showed in it, while row W1 said the second checks were in the report for every case.
     - serious
     - The report runs the second checks of every case of both kits and marks each miss. Rows O2 and W1 say where each case is checked.
     - The release-1 report, ``tests/test_second.py``.
   * - R3
     - ``whirl/cutoff.py`` took the silicon as a good conductor one skin depth deep at every frequency, and every F_C it gave lay 4 to 11,000 times above Frel, where the silicon is a dielectric (sky130A narrow at 13.5 ohm cm: F_C 1.023e5 GHz against Frel 11.38 GHz).
     - serious
     - The silicon path follows the complex wavenumber of silicon. Its depth is 1/Re(gamma) and its internal impedance gamma / (sigma w_path). Above Frel the share levels off, and no line of either kit reaches 10% at 1 or 13.5 ohm cm (the share levels off between 0.086% and 3.03%). The report gives Frel and the regime beside each F_C. The paper's worked example now needs 0.0136 ohm cm for 100 GHz (0.0271 before), reported only.
     - ``tests/test_cutoff.py``: hand calculation of the share with complex arithmetic, the depth in both limits, the plateau, a crossing above Frel (the paper's example at 0.12 ohm cm crosses at 2.229 THz, 1.74 Frel), both scan ends and bad input.
   * - R4
     - The proof's phase guard could never fire, because arctanh gives its principal value. A lossless 50 ohm line of 0.6 wavelengths over 8 sections read z = -123.6j ohm/m where +181.6j is right.
     - serious
     - ``whirl.proof.section_parameters`` takes the target line's phase at each frequency and refuses a line past 0.45 wavelengths before reading it.
     - ``tests/test_proof.py``: the probe above must raise, and lines just either side of the limit.
   * - R5
     - fT was held only to 1e9 abs(h21(1 GHz)) from the same AC vector, which a wrong bias, model section or scale moves alike, and ``decks/ft.sp`` ran at 27 C while both limits files say 25 C.
     - serious
     - The fT deck runs at the temperature of the kit's typical Liberty header (25 C). fT moved from 61.84 to 62.04 GHz on sky130A and from 92.48 to 92.84 GHz on ihp-sg13g2. An operating point of the same device at the same bias gives gm / (2 pi Cgg), with Cgg the model's intrinsic cgg plus its overlap capacitances and held within 5% to the gate current of a 1 MHz AC point: 58.65 GHz and 82.01 GHz. fT over that figure is 1.058 and 1.132, held to 0.8 to 1.4, which a factor of 2 either way leaves.
     - ``tests/test_devices.py``.
   * - R6
     - The light-speed test checked L_inf C_air = 1/c^2, but L_inf is defined as mu0 eps0 / C_air, so a C_air 1.3 times too large still passed.
     - serious
     - C_air of sky130A narrow is held to the conformal map of a thin coplanar line with finite shields plus both sidewall plates, 34.79 pF/m against 36.64 pF/m from the field solve (ratio 1.053), within 12%. C_air off by 1.3 either way falls outside.
     - ``tests/test_hand_checks.py``.
   * - R7
     - "The paper" was never named by title, Sakurai and Tamaru, Palmer and Rosa were cited without titles, magic by its source files and the review cases by number.
     - minor
     - Each document is cited by title and section, the review cases by their rows in this table.
     - README, ``doc/``, ``whirl/``, ``tests/`` and ``signoff/pending`` (style is not checked in CI).
   * - R8
     - A runner test asserted more than 0.5 s of user time and no more than the wall time, which a faster machine or ngspice fails with nothing wrong.
     - minor
     - The test reads back the thread count that ngspice holds during a run (``echo $num_threads``), and a second test shows that the reading sees a count of 2.
     - ``tests/test_spice.py``.

The same review found the sky130A C_0 check against the magic file summing area, perimeter and sidewall terms plainly (235.4 aF/um, ratio 0.49). magic's extractor shields the perimeter term of an edge that faces a near neighbour. "Magic Maintainer's Manual #2: The Technology File" (section "Extract section") does not give the shielding formula, so the check takes the reading of magic 8.3.629 itself, which the test holds to magic's own extraction of three coplanar lines. That gives 167.6 aF/um against our 114.6 aF/um, ratio 0.68, within the 35% bound, so the row left ``signoff/pending``.

Third review
------------

A reading of the Liberty, the mapping and the study core, probes in a scratch copy and a mutation score (seed 3, 21 of 24 mutants killed) found six more faults. Each row's test was first seen to fail, on the code before the fix or with the mutant applied to a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R9
     - The cell_fall table of ``sky130_fd_sc_hd__clkinv_4`` shipped with a midpoint at 1500 ps and 10.6 fF that lay 1.107 times its allowance from the interpolation (simulated 43.6, 98.8 and 143.1 ps at 5, 10.625 and 16.25 fF, interpolated 93.4 ps), because a grid miss could stand in ``signoff/pending`` and ``whirl lib`` then exited 0. The row called the delay there near zero. The pending check knew only the sign-off's accuracy keys.
     - serious
     - The count per axis is 12, and the load axis of that cell takes 11 points. A cell with a table that still misses is left out of the written library and ``whirl lib`` exits 1. ``pending.accuracy_rows`` flags keys of our own accuracy checks (``whirl:grid_*``, ``whirl:johnson_path*``), and the row is gone.
     - ``tests/test_characterize.py`` (a cell left out on a miss in both orders, the command's exit), ``tests/test_pending.py``. ``python3 -m whirl lib`` of 2026-12-21 printed the worst midpoint of every table, at most 0.949 of its allowance on sky130A and 0.950 on ihp-sg13g2.
   * - R10
     - ``cells.interpolate`` was held off the grid in both axes by the tests, but nothing called it, and every refinement test bent along the transition axis only. A mutant that filed load midpoints under a transition value (``at = mid[0]``) passed every test.
     - serious
     - The refinement reads each midpoint from the table through ``cells.interpolate``, so the tested interpolation is the one that decides. Tests bend along the load axis, with unequal bends in both orders, and on a table whose four corners differ with a bend in the last interval of each axis.
     - ``tests/test_characterize.py``. The ``at = mid[0]`` mutant fails five of the new tests, and an interpolation with u taken from the other axis now fails the refinement tests as well.
   * - R11
     - A mutant that named the first passing variant in plan order instead of the cheapest passed every test, because the cheaper variant also came first in each of them. The real plan has 16 to 21 such inversions a length (``rc_8`` with 17 elements comes before ``ladder_21_1`` with 14).
     - serious
     - A case where the cheaper passing variant comes later in the plan, with the ratios given in plan order and reversed.
     - ``tests/test_study.py::test_cheapest_passing_later_in_plan``, which the mutant fails.
   * - R12
     - The Johnson counter's timing was held only to a met slack at 10 ns. With every table of the sky130A library scaled by 10 the arrival went from 0.257 to 2.42 ns and the test still passed.
     - serious
     - One register-to-register path of the mapped counter (the flip-flop of count[3], the inverter where the mapping keeps one, into D of the flip-flop of count[0]) is simulated in ngspice on the kit netlists with every real fanout pin, at CLK edges of 100 ps, and OpenSTA's arrival at that D pin must lie within 10% on both edges. On ihp-sg13g2 the two arrivals lie 8.2% apart, inside the bound, so there a swap of rise and fall tables would pass unseen. That weakness is listed.
     - ``python3 -m whirl johnson-path`` in ``make test``, ``tests/test_johnson_path.py`` (the scaled library fails on both edges). Runs of 2026-12-21 on the committed libraries: sky130A 0.2367 against 0.2327 ns rising (1.7%) and 0.2874 against 0.2959 ns falling (2.9%), ihp-sg13g2 0.1574 against 0.1584 ns (0.6%) and 0.1719 against 0.1726 ns (0.4%). Pending row whirl:johnson_swap_ihp-sg13g2.
   * - R13
     - The swapped pi of the pi search was built from ``r_dc / length`` by a mutant that survived, although the search's swapped ratio chose the fixed points. A mutant that changed the least scan point count of ``cutoff._scan`` from 2 to 3 also survived, and so did ``pis - [reference]`` in the pi_delay bench, which raises a TypeError that only the sign-off's run of the bench would see.
     - medium
     - A test holds the swapped pi's elements to the moment-matched pi with its capacitances exchanged at 2 mm of sky130A narrow, and its resistance to the hand figure 12/25 R_dc l (1 + C_pin / C l). The pi_delay and pi_search benches run on a stub runner. The cutoff mutant is equivalent for every call the product makes: ``_scan`` serves only ``peak_share`` and ``cutoff_frequency``, which the report and ``resistivity_for`` call with the default scan of 1 MHz to 1e16 Hz, where the count term is 200. The two forms differ only for a scan narrower than a factor of 1.259 (3 points against 4), and a sweep of 1,824 such scans moved no result past the noise of the share itself (2e-13 relative in the cut-off, 8.6e-7 in the peak share), so no test was written for it.
     - ``tests/test_study.py``: the swapped pi, ``test_pi_delay_on_a_stub_runner`` in both orders of the worst point, a failed reference, points of two cases, and ``test_pi_search_on_a_stub_runner``. Each of the first and third mutants fails them.
   * - R14
     - The README and the release-1 report gave R_dc (27.19 ohm/mm on sky130A narrow) without saying that it is the loop resistance, the signal in series with both shields in parallel, while the signal alone is 18.12 ohm/mm. A timing engineer comparing our pi or its SPEF with an extractor's, which holds the signal net alone, would read a third too much resistance as an error.
     - minor
     - The targets record gives the signal's own resistance beside R_dc. The report's targets table gives both per case with the formula of each, and the README and the timing study note say which one the models use, with both figures per case on both kits.
     - ``tests/test_targets.py::test_signal_resistance_by_hand`` (18.125 and 27.1875 ohm/mm on sky130A narrow from the kit's 0.029 ohm/sq and 1.6 um) and ``tests/test_report.py`` (both columns, which fail when swapped). The release-1 report of ``make study`` of 2026-12-21.

Mutants that survived the tests
-------------------------------

At the review, 24 single-line mutants were drawn at random (seed 2) from the 782 candidate operator changes in ``whirl/*.py``, each applied to a copy of the project with ``pytest -x`` run there. 18 were killed. The six survivors are below, each now killed by a test that fails with it applied to a scratch copy, except the last, which cannot change any result.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - where
     - mutant
     - now
   * - ``whirl/targets.py``, ``wavelength``
     - ``2 / np.pi / gamma.imag`` for ``2 * np.pi / gamma.imag``
     - Killed by ``test_wavelength_at_ft`` (within 2% of c / (f sqrt(eps_eff)) with eps_eff = c^2 L C of the target at fT, 3.824 on sky130A narrow at 1 ohm cm, a wavelength of 2453 um) and ``test_wavelength_in_the_high_frequency_limit`` (eps_eff = C_inf / C_air of the field solves at 1e15 Hz, within 0.5%).
   * - ``whirl/ladder.py``, ``report_grid``
     - ``40 / math.log10(...)`` for ``40 * math.log10(...)``
     - Killed by ``test_report_grid_count_and_spacing``: 160 points for a band top of 10 GHz (the mutant gives 10), the first a quarter step above 1 MHz, 40 a decade.
   * - ``whirl/report.py``, the C panel of the model plots
     - ``/ 1e12`` for ``* 1e12``
     - The panels moved into ``model_panels``. Killed by ``test_model_panels_units_and_tables``, which holds each panel to its unit and, at 1 MHz, to R_dc, L_0 and C_0 as the report's targets table prints them.
   * - ``whirl/kits.py``, ``_read_lef_layer``
     - ``start_line - 1`` for ``start_line + 1``
     - Killed by ``test_lef_block_bounds``: via4 closes on the line just before ``LAYER met5``, and the mutant reads its width of 0.8 um as met5's 1.6 um.
   * - ``whirl/ladder.py``, ``fit_z``
     - onset ``1 / (2 / np.pi * tau)`` for ``1 / (2 * np.pi * tau)``
     - The start moved into ``starting_poles``, with the same fits (42 fits over both kits, three cases and orders 0 to 6, equal to the bit). Killed by ``test_starting_poles``. The refinement does not hide it: the crowding corner is the lower onset in every case (23.18 GHz against f_delta 34.69 GHz on sky130A narrow), and with the mutant the worst Z residual of ihp-sg13g2 wide at order 2 grows from 6.07% to 10.45%.
   * - ``whirl/targets.py``, ``_u_coth_u``
     - ``np.abs(u) <= 1e-4`` for ``< 1e-4``
     - Equivalent. The two differ only where abs(u) is exactly 1e-4, which for our slabs falls at one frequency between 35 Hz and 373 Hz, far below the 1 MHz where every grid starts (abs(u) of at least 5.2e-3 there). At that point the series and the closed form agree within 1.1e-16 relative, one unit in the last place, at every phase of u we tried (0, 45, 57 and 90 degrees).

Fourth review
-------------

A reading of the SPEF and OpenSTA work, the cheaper timing benches and the repairs before them, a random mutation draw (seed 4, 19 of 24 killed) and a clean-clone CI found the faults below. The figures are from our runs of 2026-12-21 unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R15
     - The sta_wire row judges OpenSTA's wire delay over max(5%, 2 ps), and the wire at every fixed point is 4 to 6.4 ps, so the floor lets 31% to 50% of it through. A SPEF writer that gave two thirds of the pi's resistance, the signal's own resistance as an extractor gives it, made the sta bench print wire_err_ratio 0.8734 on ihp-sg13g2 and 1.0753 on sky130A, so every sta row passed on ihp-sg13g2.
     - serious
     - In pytest, OpenSTA's wire delay of each pi at each fixed point (both pi models, both points, input transitions of 30 and 150 ps, both CLK edges) is held to the same pi's ngspice wire delay within max(5%, 0.2 ps) on both kits, from the rows of the sta bench (``dcalc.compare``). The 0.2 ps floor is twice the 0.1 ps that OpenSTA's rounding at 4 digits can move a wire delay by. The sign-off row keeps the specification's 2 ps, and the long point of the sta bench, where its 5% governs, comes with OpenSTA over the whole study (pending row whirl:sta_long_point).
     - ``tests/test_dcalc.py::test_wire_delay_of_each_pi_against_its_own_run``: largest ratio 0.276 on sky130A and 0.355 on ihp-sg13g2, differences of 0.070 and 0.071 ps at most. With ``tests/faults/spef_r_two_thirds.patch`` applied to a copy, every one of the 16 rows of each kit fails, at ratios 6.533 to 6.983 on sky130A and 6.497 to 7.116 on ihp-sg13g2 (``test_planted_two_thirds_resistance_fails_the_wire_check_on_both_kits``). The check's bounds, both orders of its misses and a NaN have tests of their own.
   * - R16
     - The LTRA peer ran at 1 ps and its constant-RLC ladder at the kit's step. On ihp-sg13g2 ``buf_8`` narrow at 2 mm ``peer_err_ratio`` read 0.449, and 0.111 with both at 1 ps.
     - serious
     - Both lines of the peer run at 1 ps.
     - ``tests/test_step_control.py::test_step_of_each_bench`` and the timing bench. The CI sample's peer now reads 0.6292 on sky130A (4 mm, rising wire delay at 30 ps) and 0.1547 on ihp-sg13g2 (3 mm, rising wire delay at 30 ps), from ``study.run_sample`` pinned to 2 cores, where it read 0.580 and 0.449. In the same runs ``reference_change_ratio`` read 0.1077 and 0.0061, against 0.0007 and 0.0004 with every bench at 1 ps.
   * - R17
     - The LTRA peer at 10 mm on sky130A stopped with "Timestep too small" at 21.4566 ns under every option tried, so the long class could not run. The line's kernel carries exp(-R t / 2L), which leaves the range of a double once R t / 2L passes ln(DBL_MAX) = 709.78, at 21.457 ns for the narrow sky130A line whatever its length. With every window 10% longer the deck stopped at 21.4567 ns, and cut to end at 20.98 ns it ran.
     - serious
     - A peer deck that would run past 0.9 of that span runs in two decks, each from t = 0, both lines of the peer split alike. The split falls before a falling edge, and the second deck starts with an unmeasured rising edge that clocks in the Q the first deck left, so every figure is measured once. LTRA stays the peer, and both lines run at 1 ps.
     - ``tests/test_windows.py::test_ltra_peer_at_10_mm_runs_in_two_parts`` runs the 10 mm LTRA line in its two decks of 16.0 ns and needs every figure. ``tests/test_study.py`` holds the span to 21.457 ns by hand and the split of the 10 mm peer, and ``tests/test_testbench.py`` the two parts of each sequence. The sky130A long class (``buf_8``, narrow, both resistivities) ran with its peer: ``unseen_err_ratio`` 0.8052 (``elmore_pi`` named in both groups), ``reference_change_ratio`` 0.0777, ``peer_err_ratio`` 0.7836 (10 mm, rising wire delay at 30 ps), and no bench failed.
   * - R18
     - On ihp-sg13g2 below 1.5 mm no figure of the falling 150 ps edge triggered, because the last window was cut to 0.6 of the CLK pin's settle line (238 ps at 0.5 mm) and ended before the driver output crossed, and Q was still 0.10 V above ground at the end of the rising 150 ps window at 0.5 mm. The slowest node of the old fit gave the same 396 ps as the CLK pin, so windows from it alone would not have helped.
     - serious
     - The windows come from a settle run that measures when the driver output, the CLK pin and Q last entered their 0.1% band after every edge, at 0.5 to 10 mm behind both drivers, with the line raised over every point. The last window is no longer cut.
     - ``tests/test_windows.py::test_every_figure_triggers_at_the_shortest_length`` runs the reference and ``rlc_rule`` behind both drivers of each kit at 0.5 mm and needs every figure of every edge. ``python3 -m whirl settle`` gives the lines, and ``tests/test_study.py`` and ``tests/test_testbench.py`` hold the fit and the settle reading. The short class (``buf_8``, narrow, both resistivities) ran on both kits with no bench failed: ``unseen_err_ratio`` 0.1330 on sky130A and 0.1068 on ihp-sg13g2, ``reference_change_ratio`` 0.0932 and 0.0589, ``peer_err_ratio`` 0.1760 and 0.1081.
   * - R19
     - On ihp-sg13g2 the Johnson path check timed only the path that Yosys maps, from Q_N of the flip-flop of count[3] straight into D of count[0]. Its ngspice arrivals of 158.4 ps rising and 172.6 ps falling lie 8.2% apart, inside the 10% bound, and a library with its delay and transition tables swapped came within 8.54% and 8.80% there and passed.
     - serious
     - The check also times the counter mapped with its inverter put onto the library ahead of dfflibmap, which then cannot fold it into Q_N. On ihp-sg13g2 that path runs from Q through sg13g2_inv_4 into D, and its ngspice arrivals of 239.8 ps rising and 268.4 ps falling lie 10.65% apart. The three Q-to-D paths of the mapped counter lie 9.5% apart, so none of them could serve. Each edge of each path must lie within the bound, and ``pending.accuracy_rows`` flags whirl:johnson_swap rows.
     - ``tests/test_johnson_path.py::test_swapped_library_fails``: swapped tables fail both edges of both paths on sky130A at 23.49% and 20.02%, and the inverter path's rising edge on ihp-sg13g2 at 13.52%, while the mapped path passes. Without the inverter path the ihp-sg13g2 case fails. ``python3 -m whirl johnson-path`` on the committed ihp-sg13g2 library gave 0.2439 against 0.2398 ns rising (1.72%) and 0.2722 against 0.2684 ns falling (1.43%) on the inverter path. The margin of 0.65 points over the bound is thin.
   * - R20
     - ``spef.read`` took a unit of the wrong kind without complaint: ``*R_UNIT 1 HENRY``, ``*C_UNIT 1 PS`` and ``*T_UNIT 1 PF`` read with the factor of the other unit, and a multiplier of zero or below read too.
     - minor
     - One table of units for each key with the scales IEEE 1481 allows (T_UNIT NS or PS, C_UNIT PF or FF, R_UNIT OHM or KOHM, L_UNIT HENRY, MH or UH), and a positive multiplier. Any other unit fails with a message that names the line, the key and the units it takes.
     - ``tests/test_spef.py``: the 27 wrong-kind cases and the zero and negative multipliers fail, and each failed to raise on the reader before the fix. The 9 right units still read at their scales in either case of letters.
   * - R21
     - The README said the largest steps were held within 0.5% or 0.2 ps by ``tests/test_step_control.py``, which held four ``buf_8`` benches at 1 ohm cm and left ``driver_slew`` out. Behind ``sg13g2_inv_4``, 2 ps moved a wire delay of ``rlc_rule`` by 1.786 of the bound at 2 mm and by 3.278 at 0.5 mm (-0.22 ps at 1 ps, 0.44 ps at 2 ps).
     - minor
     - The constant-RLC lines (``rlc_rule`` and both lines of the peer) run at 1 ps on both kits. Every variant of the plan and the reference at 0.5 and 2 mm behind both drivers then stayed within 0.625 of the bound. The test's fixed set is ``ladder_11_rule`` behind both drivers and the reference behind ``buf_8`` at 2 mm, ``ladder_11_rule`` and the reference behind the inverter at 0.5 mm, and the moment-matched pi at the first pi point, with every figure judged, ``driver_slew`` included. The README and ``whirl/testbench.py`` say so.
     - ``tests/test_step_control.py``: the set moved by 0.458 on sky130A and 0.625 on ihp-sg13g2. With the steps at 10 and 5 ps on sky130A and 3 ps on ihp-sg13g2 it moved by 1.246 and 1.003, and the test failed. A stub pair that differs only in its driver-pin slew passes the study's own ratio and fails the step-control ratio.
   * - R22
     - Both sign-off configurations gave the timing bench 10 minutes, where it took 407 s on ihp-sg13g2 in ``.ci/run`` on 2 cores, 1.5 times.
     - minor
     - Each bench's time-out is about twice its worst time in ``.ci/run`` on 2 cores, rounded up to a whole minute. In the clean-clone runs at commits c44d550 and 6f541b4 the command logs spanned up to 113 s and 256 s for the timing benches (sky130A, ihp-sg13g2), 11 s and 18 s for pi_delay, 12 s and 39 s for sta, 16 s for the sky130A interconnect corners, and 31 s and 32 s for the proof under the G fault, the longest of its runs. For the timing benches the 237 s and 407 s of commit a540021 are longer and set the time-outs, 8 and 14 minutes. The proofs get 2 minutes, the sky130A interconnect corners 1, pi_delay 1 and sta 1 and 2.
     - ``signoff/whirl_sky130.toml`` and ``signoff/whirl_sg13g2.toml``, which name the runs the time-outs come from, and every ``.ci/run``, where a bench that outlasts its time-out fails.

Mutants that survived the fourth review's draw
----------------------------------------------

At the review, 24 single-line mutants were drawn at random (seed 4) from the operator changes in ``whirl/*.py``. 19 were killed. The five survivors are below, each now killed by a test that fails with it applied to a scratch copy, except the last, which cannot change any result (row R23).

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - where
     - mutant
     - now
   * - ``whirl/cells.py``, ``leakage_deck``, first level of the D pin's wave
     - ``start / vdd`` for ``start * vdd``
     - Killed by ``test_each_flip_flop_leakage_state_holds_its_q`` in ``tests/test_characterize.py``, which runs the leakage characterization of each flip-flop. ``characterize_leakage`` reads Q at the end of the same leakage run and stops with "sky130_fd_sc_hd__dfxtp_1 in state !CLK&!D&Q: Q reads -2.094e-07 V". On ihp-sg13g2 the mutant still stores the right value, because D sits at 0.833 V of 1.2 V. The planted ``tests/faults/leakage_d_loads_wrong_q.patch`` loads D with the wrong level, and the same check fails on both kits.
   * - ``whirl/cells.py``, ``leakage_deck``, rising point of the clock pulse
     - ``LEAD_S - fast`` for ``LEAD_S + fast``
     - Killed. Every PWL of the characterization decks and of the timing decks is written by ``spice.pwl``, which refuses an empty list, points that are not finite, a start before zero and times that do not rise once written, because ngspice only warns of such a PWL and runs on (the leakage moved by 0.01 pW). ``test_every_pwl_of_the_cells_decks_rises`` fails on both kits with "vp0_clk: PWL times must rise, got 2e-10 s then 1.66666667e-10 s". 140 characterization deck texts on both kits are byte-identical before and after, so no cached run runs again.
   * - ``whirl/johnson_path.py``, the names of the CLK edge measures
     - ``range(1, CYCLES - 1)`` for ``range(1, CYCLES + 1)``
     - Killed. The deck text kept all ten measure lines and the run cache is keyed by the text alone, so the cached run still returned the two undeclared edges. ``spice.run_each`` now gives a cached entry as a fresh run would give it, with exactly the measures its deck declares, and refuses one that lacks any of them, for every bench. ``test_deck_declares_every_clock_edge`` fails with "At index 8 diff: 'd_rise' != 'clk_edge_9'", and ten more Johnson path tests fail with "mapped path: measure clk_edge_9 was not taken". ``tests/test_spice.py`` holds the cache entry to its deck's measures both ways.
   * - ``whirl/filaments.py``, resistivity guard of ``loop_impedance``
     - ``or`` for ``and``
     - Killed by ``test_bad_resistivity`` in ``tests/test_filaments.py``. At -2e-8 and -1e-30 ohm m the mutant does not raise, and at +inf it stops in a singular solve. At zero it runs out of memory building the filament grid.
   * - ``whirl/cutoff.py``, ``_peak``
     - ``>=`` for ``>`` in ``if -best.fun > largest``
     - Equivalent. The two differ only when the bounded search returns exactly the grid maximum. Then ``largest`` keeps its value and only ``at`` changes, and ``at`` is read only when no grid share reaches (1 - 0.001) of ``largest``. The grid point that holds ``largest`` always reaches that level, so neither the frequency nor the share can change. On both kits, all three cases, at 1 and 13.5 ohm cm (24 calls), the search came above the grid maximum 8 times, below it 8 times, did not run 8 times, and was never equal, and every output matched the real code to all digits. In 6 of the 12 cases the largest share sits at the scan's last point (1e16 Hz), where no bounded search runs.

Found by the whole study
------------------------

The first whole study and the probes run before it (runs of 2026-12-21) found the cases below. They come from running the study, not from a review; the next review reads them with the rest.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - W1
     - The windows came from the settle run of the narrow case alone. On sky130A wide at 0.5 mm the reference ended both 150 ps windows 2 mV (0.11% of the supply) short of the rail, and the settle check failed it, so the short class of that case had no reference at 0.5 mm.
     - serious
     - A settle line for each kit, case, driver and edge (``python3 -m whirl settle --kit KIT --case CASE``). Under the wide case's ``rc_16`` lines the first whole study still left the sky130A wide reference and ``ladder_32_rule`` at 13.5 ohm cm 2 to 4 mV short at 0.5 and 0.7 mm, where the silicon's loss slows the last millivolts, so that case's lines also hold the reference at 13.5 ohm cm (``--reference 13.5``). No other case failed a settle check in the whole study.
     - ``tests/test_windows.py`` runs the reference at 1 and 13.5 ohm cm and ``rlc_rule`` behind both drivers at 0.5 mm on both cases of each kit; the second run of the sky130A wide decks had no failed bench.
   * - W2
     - On ihp-sg13g2 wide (2.75 ohm/mm) behind ``sg13g2_inv_4`` at 0.5 mm the kit's 2 ps step moved the reference's rising wire delay at 30 ps by 1.411 of its own bound (0.5% or 0.2 ps) from the 1 ps run, and ``ladder_11_rule`` by 1.059. The step-control test held the narrow case only.
     - serious
     - ihp-sg13g2 lines under 2 mm take 1 ps, which stayed within 0.514 of a run at 0.5 ps there. From 2 mm the kit's 2 ps stayed within 0.573 behind either driver, and sky130A wide within 0.398 at 0.5 and 2 mm.
     - ``tests/test_step_control.py`` holds the reference and ``ladder_11_rule`` behind the inverter at 0.5 mm of the wide case to a run at a finer step on each kit (1 ps on sky130A, 0.5 ps on ihp-sg13g2).
   * - W3
     - The peer behind ``sky130_fd_sc_hd__clkinv_4`` at 10 mm on sky130A narrow needs 39.5 ns; split in two at its best falling edge its longer part is 23.953 ns, past 0.9 of LTRA's span of 21.457 ns, and the whole study stopped while building its decks.
     - minor
     - None within LTRA: every part after the first opens with a loading rising edge, so a part that measures a rising clock-to-Q holds three windows, and more parts cannot be shorter. The peer is not run there; the run records why, and the point stands on the printed list (``whirl:study_peer_span_sky130A_narrow_inv_4_10``).
     - ``tests/test_release2.py`` plants a span error at one length and expects the run to leave that peer out and list it.
   * - W4
     - The peer misses on ihp-sg13g2 narrow short (1.117) and on all three wide classes (up to 2.041), each on a wire delay behind ``sg13g2_inv_4``. Both lines hold constant L_0 and ring. On the wide line at 1 mm, under the narrow case's windows, the dense ladder's wire delay read 0.856, 0.631 and 0.068 ps at 1, 0.5 and 0.25 ps, and the pair came within 0.297 at 0.25 ps; at 4 mm it read 1.59 at 0.5 and 0.25 ps.
     - minor
     - None yet: the peer checks the reference's construction, and on these lines its two sides disagree with each other through the step at wire delays of a few ps. At 0.5 ps the narrow pair at 0.5 mm read 0.313 and the wide pair at 5 mm 0.656, so a finer peer step would clear three of the four classes, but not the wide medium class (1.59 at 4 mm even at 0.25 ps, under the narrow case's windows); its cost on the long lines was not measured. The classes stand on the printed list with their ratios (``whirl:study_peer_*``). The CI sample's peer (narrow, ``buf_8``, medium) passes at 0.1547.
     - The whole study's report, section "Misses", and ``signoff/pending``.
   * - W5
     - Building the whole study's decks fitted Z and Y again for every network: 462 least-squares fits and 35.2 s for sky130A wide over the short and long classes, spent again by every ``make study``, even one that reads every run from the cache.
     - minor
     - The fits are kept by target, order and fT for the life of the process; the deck texts of a sky130A wide sample came out identical with and without (400 decks), and building them took 7.4 s against 35.2 s.
     - ``make study`` from the full cache ran no deck, so no deck text changed.
