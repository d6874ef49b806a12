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
     - On sky130A wide behind ``sky130_fd_sc_hd__clkinv_4`` at 13.5 ohm cm and 0.5 mm, OpenSTA's arrival on the falling edge at 30 ps is 99.1 to 99.2 ps under every SPEF and calculator, against the reference's 94.3 ps, so no SPEF passes the short class there (best 1.0135).
     - minor
     - None yet: the wire delay is under 0.31 ps there, and the difference lies in the driver's delay. At 13.5 ohm cm the silicon lowers the capacitance that the reference's driver sees on a fast edge (its driver delay is 94.0 ps against 98.4 ps at 1 ohm cm), which no SPEF of C_0 carries. The Elmore pi's own ngspice run gives 98.7 ps, 0.999 of the study's mark, and our Liberty adds about 0.5 ps more. The group stands on the printed list (``whirl:sta_no_spef_sky130A_wide_inv_4_13.5_short``).
     - ``signoff/pending`` and the report's Misses.

Found by the corners
--------------------

Building the slow and fast corners (runs of 2026-12-21 and 2026-12-22) found the cases below. They come from the work, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - K1
     - At the sky130A ff corner the sign-off takes the rising CLK-to-Q of ``sky130_fd_sc_hd__dfxtp_1`` at 50 ps and 0.5 fF, where Q rises in 125.5 ps and falls in 119.5 ps. The other edge then lies at 0.967 of the allowance, so that point cannot show a swapped Q edge, and ``python3 -m whirl clock-to-q --corner ff`` fails. The study's own figure there is 0.036 of the allowance, and the falling point (50 fF) reads 18.6 for the other edge.
     - minor
     - None: the point is the sign-off's, and the two edges of the cell lie 5% apart there. ``make release`` fails on it until a point that shows the swap stands in.
     - ``make release``, and the closing note of the corners.
   * - K2
     - On ihp-sg13g2 at the slow and fast corners, the ngspice arrivals of both Johnson paths lie within 10% of their own other edge (mapped 7.7% and 6.3%, inverter 9.6% and 8.2%), so no path can show a library with swapped rise and fall tables there. At the typical corner the inverter path lies 10.65% apart.
     - minor
     - None: the check prints a note for each path and for the run, and its figures hold (within 2.9%). A path whose edges differ more at those corners is not built.
     - The notes of ``python3 -m whirl johnson-path --corner slow`` and ``--corner fast``.
   * - K3
     - The Elmore pi, named at the typical corner only, read 1.165 at sky130A ff and 2.370 at ihp-sg13g2 fast, both at 9 mm.
     - serious
     - Models are named over all three corners.
     - The corner_points bench at ss and ff.
   * - K4
     - The grid refinement never simulated the centre of a grid cell, where sky130A tt ``buf_8`` cell_rise lay 1.35 times its allowance off.
     - serious
     - Centres are judged, and a miss splits the axis that holds it.
     - ``tests/test_characterize.py``.
   * - K5
     - The clear arcs of ``sg13g2_dfrbp_1`` were characterized with CLK high only. With CLK low, Q_N rose in 305.8 ps against the table's 283.8 ps.
     - serious
     - One clear arc for each CLK level, with its ``when``.
     - ``tests/test_characterize.py``.
   * - K6
     - Fast transitions at small loads ran up to 0.35 ps above converged runs, so ihp-sg13g2 slow ``buf_8`` rise_transition missed by 1.08.
     - minor
     - Decks of fast edges run at a twentieth of the trtol.
     - ``tests/test_characterize.py``.
   * - K7
     - Inside a grid cell, between its centre and corners, ihp-sg13g2 typ ``buf_8`` cell_rise missed by 1.084 against a converged run, while the centre read 0.969.
     - minor
     - Cells near the bound are also judged at four inside points.
     - ``tests/test_characterize.py``.
