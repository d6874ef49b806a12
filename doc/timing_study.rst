Timing study
============

The study drives each line model with a kit driver at transistor level and loads it with the CLK pin of a kit flip-flop, then compares the timing figures with those of a dense reference line. A model that stays within 5% or 2 ps of the reference on every figure is good enough for cell-level timing, and the cheapest such model answers the question WHIRL is for.

Testbench
---------

``decks/timing.sp`` holds one or more benches side by side. A bench is a driver (``sky130_fd_sc_hd__buf_8`` or ``sky130_fd_sc_hd__clkinv_4``, ``sg13g2_buf_8`` or ``sg13g2_inv_4``), the line model on its output and the load flip-flop (``sky130_fd_sc_hd__dfxtp_1`` or ``sg13g2_dfrbp_1``) with its CLK pin at the far end. The cells are instantiated from the kits' SPICE netlists with the kits' device models, and the port order is read from each ``.subckt`` line. The input ramp, D and RESET_B come from ideal sources shared by every bench of a deck, so the benches do not load each other. The transient runs at the header's nominal temperature with a largest step of 5 ps on sky130A and 2 ps on ihp-sg13g2 from 2 mm up (see "Step control" below), and the deck saves only the nodes it measures.

Delay and slew thresholds, the slew derating, the nominal voltage and temperature are read from the kit's Liberty header and from nothing else in that file. The input edge is a straight ramp whose time between the header's slew thresholds equals the input transition times the derating, so a 30 ps edge on either kit (20% and 80%, derating 1) swings rail to rail in 50 ps. A slew is reported as the measured time between the thresholds divided by the derating.

Each deck runs a fixed sequence of edges, one window each.

.. list-table::
   :header-rows: 1

   * - kit
     - edges of the CLK pin
     - how the flip-flop state is set
   * - ihp-sg13g2
     - rise 30 ps (Q rises), fall 30 ps, rise 150 ps (Q falls), fall 150 ps
     - RESET_B is low at the operating point and rises at 20 to 50 ps
   * - sky130A
     - rise 30 ps (loads D = 0), fall 30 ps, rise 150 ps (Q rises), fall 150 ps, rise 30 ps (Q falls)
     - the first rising edge clocks D = 0 in

D changes half way through the falling-edge window before each rising edge that moves Q. With an inverting driver the input edges are the other way round, so a rising CLK edge comes from a falling input. Clock-to-Q is therefore measured once for each direction of Q, on rising CLK edges, at the input transition the table gives (Q rising at 30 ps and falling at 150 ps on ihp-sg13g2, Q rising at 150 ps and falling at 30 ps on sky130A).

.. list-table::
   :header-rows: 1

   * - figure
     - from
     - to
     - edges
   * - ``driver_delay``
     - driver input at the input threshold of its own edge
     - driver output at the output threshold
     - both CLK edges at 30 and 150 ps
   * - ``wire_delay``
     - driver output at the output threshold
     - load CLK pin at the input threshold
     - as above
   * - ``load_slew``
     - load CLK pin between the slew thresholds
     -
     - as above
   * - ``clock_to_q``
     - CLK pin at the rising input threshold
     - Q at the output threshold
     - one rising CLK edge for each direction of Q
   * - ``driver_slew``
     - driver output between the slew thresholds
     -
     - as ``driver_delay``, on the benches of the pi models only (both pi models of the plan and the extractor's pi), for the OpenSTA bench and the inductance window of the whole study

Each measure searches from the start of its own window, and both of its crossings must lie inside that window. Every node (driver output, CLK pin and Q) must also have settled to within 0.1% of the supply at the end of each window but the last, because a node still moving shifts the next edge: with windows of 1.6 ns on sky130A at 4 mm, the rising CLK pin was 1.3% short of the rail with ``sky130_fd_sc_hd__buf_8`` and 5% short with ``sky130_fd_sc_hd__clkinv_4``, which moved the next falling driver delay by 4.2 ps and 69 ps against windows of 6 ns (period runs of 2026-12-20). A measure that does not trigger, a crossing outside its window and a node that has not settled each fail their own bench, which is then listed by name with the reason. They never void the other benches of the deck and never get a value.

A window is ``1.05 (a + b L)`` ns for a line of L mm, with a and b for each kit, corner, case, driver and direction of the CLK edge. They come from the settle run, ``python3 -m whirl settle --kit KIT --corner CORNER --case CASE``, which drives the ``rc_16`` line at 0.5, 1, 1.5, 2, 4, 7 and 10 mm with windows of 1 + 1.6 L ns, about twice the longest window of the study. For every node and every window it measures when the node last crossed either edge of its 0.1% band and checks that the node is inside the band at the window's end. The line is fitted by least squares over the slowest node at each length and then raised until no point lies above it. Each corner has its own lines, run on the narrow and wide cases at each slow and fast corner on 2026-12-22, because the slow transistors settle later and the fast ones earlier (at 5 mm behind ``sky130_fd_sc_hd__buf_8`` the window of a rising CLK edge is 4.43 ns at ss against 2.96 ns at ff). Each case has its own lines too: the wide line's lower resistance leaves more of its capacitance on the driver, and under the narrow case's lines the sky130A wide reference at 0.5 mm ended the windows of both 150 ps edges 2 mV (0.11% of the supply) short of the rail, so the settle check failed it (probe runs of 2026-12-21). The settle run can hold the reference at a resistivity beside ``rc_16`` (``--reference 13.5``), and on sky130A wide it does: under that case's ``rc_16`` lines the first whole study left the reference and ``ladder_32_rule`` at 13.5 ohm cm 2 to 4 mV short of the rail at 0.5 and 0.7 mm, where the silicon's loss slows the last millivolts, and no other case failed a settle check. ``tests/test_windows.py`` runs the reference at 1 and 13.5 ohm cm and ``rlc_rule`` behind both drivers at 0.5 mm on both cases of each kit, and every figure must trigger. The lines of the narrow case at the typical corners are below, and ``SETTLE_NS`` in ``whirl/study.py`` holds all 24 sets.

.. list-table::
   :header-rows: 1

   * - kit
     - driver
     - rising CLK pin, a + b L (ns)
     - falling CLK pin, a + b L (ns)
   * - sky130A
     - ``buf_8``
     - 0.2419 + 0.5893 L
     - 0.2899 + 0.2583 L
   * - sky130A
     - ``inv_4``
     - 0.2217 + 0.7625 L
     - 0.1967 + 0.6827 L
   * - ihp-sg13g2
     - ``buf_8``
     - 0.2936 + 0.3791 L
     - 0.2558 + 0.2546 L
   * - ihp-sg13g2
     - ``inv_4``
     - 0.2172 + 0.7276 L
     - 0.2106 + 0.4758 L

The CLK pin and the driver output are the slowest nodes from about 1 mm up. On short lines Q can take longer, as on ihp-sg13g2 ``buf_8`` at 0.5 mm, where Q settled 483 ps after the rising 150 ps edge and the CLK pin after 429 ps (settle runs of 2026-12-21). The earlier lines were fitted to the CLK pin alone, after the 150 ps edges only, and the last window was cut to 0.6 of its length because nothing has to settle after it. On ihp-sg13g2 below 1.5 mm that left no figure of the falling 150 ps edge at 0.5 and 0.7 mm, since the cut window (238 ps at 0.5 mm) ended before the driver output crossed, and Q still 0.10 V above ground at the end of the rising 150 ps window at 0.5 mm. The last window is now as long as the others of its direction, and ``tests/test_windows.py`` runs the reference and ``rlc_rule`` behind both drivers of each kit at 0.5 mm and needs every figure of every edge.

Models
------

The plan holds 19 variants. Variants that hold no silicon lump are built once and run once for both resistivities. A variant's cost is the number of element lines in its subcircuit.

.. list-table::
   :header-rows: 1

   * - family
     - variants
     - sections
     - depends on the substrate
   * - pi
     - ``elmore_pi`` (C_0 l / 2, R_dc l, C_0 l / 2), ``moment_matched_pi``
     - 1
     - no
   * - RC ladders
     - ``rc_2``, ``rc_4``, ``rc_8``, ``rc_16`` (R_dc and C_0 only)
     - 2 to 16
     - no
   * - section sweep
     - ``ladder_21_1`` to ``ladder_21_16``, ``ladder_21_rule`` (Z order 2, first-order Y)
     - 1, 2, 4, 8, 16 and the rule
     - yes
   * - order sweep
     - ``rc_rule``, ``rlc_rule`` (R_dc, L_0 and C_0), ``ladder_11_rule``, ``ladder_32_rule``
     - the rule
     - only the last two
   * - simplified Y elements of "Modeling Methodology for On-Chip Coplanar Transmission Lines over the Lossy Silicon Substrate" (section "Modeling the parallel (Y) element", Fig. 6)
     - ``first_order_y_rule``, ``no_coxo_rule``, ``no_csi_rule``
     - the rule
     - yes

R_dc in every model is the loop resistance of the coplanar line, the signal in series with both shields in parallel, because the shields carry the return current. An extractor's SPEF of the signal net holds the signal's resistance alone, so its R for the same route is lower than our R_dc l, by a third on the narrow and paper cases and by half on the wide case. The figures below are those of the release-1 report made by ``make study`` (``python3 -m whirl study --jobs 2``) on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - kit
     - case
     - loop R_dc (ohm/mm)
     - signal alone (ohm/mm)
   * - sky130A
     - narrow
     - 27.19
     - 18.12
   * - sky130A
     - wide
     - 9.062
     - 4.531
   * - sky130A
     - paper
     - 7.25
     - 4.833
   * - ihp-sg13g2
     - narrow
     - 8.25
     - 5.5
   * - ihp-sg13g2
     - wide
     - 2.75
     - 1.375
   * - ihp-sg13g2
     - paper
     - 2.75
     - 1.833

The moment-matched pi follows "Modeling the Driving-Point Characteristic of Resistive Interconnect for Accurate Delay Estimation" by O'Brien and Savarino, in its reduction of the admittance to a pi. The first three moments of the driving-point admittance of the RC line with the load pin capacitance C_L at its far end are y1 = C + C_L, y2 = -R (C^2/3 + C C_L + C_L^2) and y3 = R^2 (2C^3/15 + 2C^2 C_L/3 + 4C C_L^2/3 + C_L^3). The pi has C2 = y2^2/y3, R = -y3^2/y2^3 and C1 = y1 - C2, and C_L is taken back out of C2 because the testbench places the real pin at the far node. With no load this gives C/6, 12R/25 and 5C/6. C_L is the CLK pin's charge over swing, simulated with the other inputs at fixed levels (1.33 fF on ``sky130_fd_sc_hd__dfxtp_1`` and 3.75 fF on ``sg13g2_dfrbp_1`` in the timing benches of 2026-12-20). ``first_order_y_rule`` is the same network as ``ladder_21_rule``, so equal subcircuits at a point run once and serve both names.

The reference is the ladder at the AC proof's orders plus two in Z and plus one in Y, at four times the rule's sections: (4, 3) on sky130A and (5, 3) on ihp-sg13g2. Its convergence twin doubles the sections and raises each order by one again. The twin runs at the longest training length of the class, with both drivers and both resistivities, and ``timing.reference_change_ratio`` is the largest change of any figure over max(0.5% of the figure, 0.2 ps). The peer is ngspice's LTRA element with R_dc, L_0 and C_0 (G = 0) next to a constant-RLC ladder of the same values at the reference's sections, both at a largest step of 1 ps, run with ``buf_8`` at each training length. ``timing.peer_err_ratio`` is their largest difference over max(1% of the figure, 0.5 ps). Both sides share the measurements, so the peer checks the reference construction and not the measure lines. Until the ladder ran at 1 ps too, it ran at the kit's step against LTRA's 1 ps, and on ihp-sg13g2 ``buf_8`` narrow at 2 mm three quarters of the 0.449 that the peer then read was step scatter.

LTRA convolves the line's response with a kernel that carries exp(-R t / 2L). Once R t / 2L passes ln(DBL_MAX) = 709.78 the kernel leaves the range of a double, and ngspice stops the run with "Timestep too small". On sky130A narrow (27.19 ohm/mm, 0.411 nH/mm) that is at 21.457 ns of simulated time, whatever the length, step, options or edges: the 10 mm peer deck stopped at 21.4566 ns, and again at 21.4567 ns with every window 10% longer, while the same deck cut to end at 20.98 ns ran (runs of 2026-12-21). On the other cases the span is 55.5 ns (ihp-sg13g2 narrow) or more. A peer deck that would run past 0.9 of that span therefore runs in two decks, each from t = 0, and both lines of the peer are split alike. The split falls before a falling edge, and the second deck starts with an unmeasured rising edge that clocks in the Q the first deck left, so each figure is measured once and under the same state. On the sky130A long class only the 10 mm decks split, into two of 16.0 ns, and ``tests/test_windows.py`` runs that LTRA line at 10 mm in its two decks and needs every figure.

Selection
---------

The error ratio of a figure is \|model - reference\| / max(5% of the reference, 2 ps), and a model passes where every figure of the testbench but ``driver_slew``, at every edge and input transition, stays at or below 1. A failed bench, of the model or of the reference, counts as an infinite ratio at its point. A group is one kit, driver, case and resistivity over one length class.

Every group runs at each transistor corner of its kit in the corner table: sky130A tt, ss and ff, and ihp-sg13g2 typ, slow and fast. Each corner's decks take that corner's model section, supply and temperature and the thresholds of its kit Liberty, while the wires stay at the typical interconnect corner. The study runs in two stages, so the unseen lengths play no part in the selection. First every variant runs at the training lengths at every corner, and the variant with the fewest elements that passes every training length at all three corners is named (ties go to the plan's order). Then, at the unseen lengths of every corner, only the named variant and ``ladder_32_rule`` run, the latter whatever the selection did, and the unseen ratio of a corner is the worst ratio of any judged model over the unseen lengths of every group there. A group with no judged model leaves ``timing.unseen_err_ratio`` uncomputed, and the bench then prints why and exits with 1. A group where no variant passes the training lengths at every corner is a study result, printed with the variant whose worst ratio over the corners is least, and that ratio.

.. list-table::
   :header-rows: 1

   * - class
     - training lengths (mm)
     - unseen lengths (mm)
   * - short
     - 0.5, 1.0, 1.5
     - 0.7, 1.4
   * - medium
     - 2, 3, 4
     - 2.5, 3.8
   * - long
     - 5, 7, 10
     - 6, 9

The CI sample is the narrow case with ``buf_8`` of each kit at 1 and 13.5 ohm cm over the medium class. ``python3 -m whirl bench timing --kit KIT`` runs it at every corner of the kit, names each group's model over the corners, and prints the three figures of the corner that the sign-off gives (by ``SIGNOFF_PROCESS``, with the supply and temperature of that corner's header), with each group's named model and its worst unseen ratio there as comment lines. The typical sign-off configuration runs it first, so the drivers' configurations at the slow and fast corners read its runs from the run cache.

``python3 -m whirl bench corner_points --kit KIT`` holds the named model to the reference at the points of ``whirl/corner_points.csv`` of the sign-off's corner, a point a kit at each of its slow and fast corners. The points are the worst of the fast corners, sky130A narrow behind ``sky130_fd_sc_hd__buf_8`` at 13.5 ohm cm and ihp-sg13g2 wide behind ``sg13g2_inv_4`` at 1 ohm cm, both at 9 mm, and ``make study`` fails where a point's model is not the one its group names. The whole study over both cases, both drivers and the three classes is ``make study`` (see "Whole study" below).

Pi points
---------

``pi_delay.err_ratio`` holds both pi models to the same mark against the reference at a fixed list of points per kit, whatever the study says of either model. The points lie where both pass and where the moment-matched pi's split of the capacitance matters, so that a pi with its near and far capacitances swapped misses. ``python3 -m whirl pi-search --kit KIT`` runs both pi models, the swapped pi and the reference for both drivers and resistivities at 1 to 3 mm, and ``whirl/pi_points.csv`` keeps the points chosen from its output with the ratios of that run.

.. list-table::
   :header-rows: 1

   * - kit
     - points (driver, resistivity, length)
     - Elmore pi
     - moment-matched pi
     - swapped pi
   * - sky130A
     - buf_8, 1 ohm cm, 2 mm and inv_4, 13.5 ohm cm, 2 mm
     - 0.082, 0.102
     - 0.572, 0.607
     - 2.580, 2.610
   * - ihp-sg13g2
     - buf_8, 1 ohm cm, 2.5 mm and inv_4, 13.5 ohm cm, 2.5 mm
     - 0.200, 0.100
     - 0.338, 0.422
     - 1.935, 2.016

The moment-matched pi gives a wire delay near 0.4 RC where the line gives 0.5 RC, so it passes only up to about 2.5 mm of sky130A narrow (ratio 0.91 at 2.5 mm and 1.32 at 3 mm with ``buf_8``). That is a study result.

OpenSTA on the pi points
------------------------

Each pi of the fixed points is written as SPEF and timed by OpenSTA with our committed library of the kit, so that the reduced wire is read by a timing tool and held to our own transistor-level runs. The transistor-level side is the pi_delay bench's own decks, whose text is the same, so the run cache serves both and ``python3 -m whirl bench sta --kit KIT`` adds only OpenSTA's runs after ``pi_delay``.

The SPEF (IEEE 1481) holds one ``*D_NET route`` with its total capacitance, ``*CONN`` with the driver output (``*I u_drv:X O``, or ``:Y`` on an inverter) and the load pin (``*I u_ff:CLK I``), ``*CAP`` with the near capacitance on the driver pin and the far one on the load pin, and ``*RES`` between them. The units are ``*T_UNIT 1 NS``, ``*C_UNIT 1 PF``, ``*R_UNIT 1 OHM`` and ``*L_UNIT 1 HENRY``. The load pin's own capacitance stays out of the file (``*DESIGN_FLOW "PIN_CAP NONE"``), as OpenSTA takes it from the Liberty. A SPEF is written only where the pi_delay ratio of that pi at that point is at most 1, its proven range, and a pi outside it leaves all three figures uncomputed, so the bench fails. The files go to ``build/sta/KIT/``, and ``sta/`` keeps one written sample a kit (the moment-matched pi of ``buf_8``), which a test holds equal to what the writer gives now.

``sta/dcalc.tcl`` reads the library, a Verilog netlist of the driver ``u_drv`` on port A and the load flip-flop ``u_ff`` on net ``route``, with D tied low and RESET_B high as the study ties them, and the SPEF. It sets the input transition of port A, once for 30 ps and once for 150 ps, and runs ``report_dcalc`` on the driver arc and ``report_checks -unconstrained -from [get_ports A]`` with ``-rise_to`` and then ``-fall_to`` the CLK pin, each with ``-fields {slew} -digits 4``. ``-through`` the load pin would show only the worst path, often the flip-flop's own clock-to-Q path. The parser in ``whirl/dcalc.py`` places every line of both reports. It checks the cell, arc sense and both arcs of ``report_dcalc``, and the start point, end point, rows, edges and input slew of each path. It fails on fewer rows or arcs than expected, on a line it cannot place, and where the two reports give different delays or slews at the driver pin. Any line of OpenSTA's output with a warning or an error fails the run. Before any run the bench holds the library's delay and slew thresholds to those of the kit's header, which the ngspice measures use, as the Johnson path check does.

.. list-table::
   :header-rows: 1

   * - figure
     - OpenSTA
     - ngspice
     - row and bound
   * - ``sta.dcalc_err_pct``
     - driver delay and driver-pin slew of ``report_dcalc``
     - ``driver_delay`` and ``driver_slew`` of the same pi's bench
     - sta_dcalc, 10%
   * - ``sta.path_err_pct``
     - arrival at the CLK pin from port A, and the slew there
     - ``driver_delay + wire_delay`` and ``load_slew`` of the dense reference
     - sta_path, 10%
   * - ``sta.wire_err_ratio``
     - the CLK pin's arrival less the driver pin's
     - ``wire_delay`` of the same pi's bench
     - sta_wire, over max(5%, 2 ps), 1

Each figure is the worst over both points, both pi models, both input transitions and both edges of the CLK pin, and the bench prints one comment line for each of those 16 rows. OpenSTA's driver-pin slew is the ``Driver waveform slew`` of ``report_dcalc``, which equals the slew that ``report_checks`` gives at the driver pin. Where OpenSTA gives no such line (a net without resistance) it is the table's ``Slew``. A pi with real resistance shields the driver from part of its capacitance, so this slew is held to the slew at the driver output node of the same run (``driver_slew``, measured on the pi benches only and judged by no other bench), not to the slew at the far end. The load slew of both tools is at the CLK pin. OpenSTA rounds to 0.1 ps at 4 digits, which moves a wire delay of 4 to 6 ps by up to 2.5% of itself, far inside the 2 ps floor.

At every fixed point the wire is about 2% of the arrival, so the two 10% rows cannot see it. The wire row can, and ``tests/test_dcalc.py`` holds OpenSTA's wire delay on ihp-sg13g2 ``buf_8``, 2.5 mm, moment-matched pi to the hand figure R_pi (C_far + C_pin) = 9.977 ohm times 0.4032 pF = 4.02 ps within 5%, at both edges and both transitions. A SPEF whose resistance is a thousand times low (``tests/faults/spef_r_low.patch``) or whose two capacitances sit on each other's node (``tests/faults/spef_caps_swapped.patch``) fails that test when applied to a copy. The checks of the file itself run in pytest (``tests/test_spef.py``) and not in the bench, because under the unit fault a bench that stopped on them would crash, and a crash is no catch. They hold that OpenSTA reads every written SPEF with no warning, that each ``*D_NET`` has its ``*CONN``, ``*CAP`` and ``*RES`` sections (OpenSTA reads a file without ``*RES`` with no warning and drops the far capacitance), that its total equals the pi's capacitance sum, and that OpenSTA's own reduction of the net (``Pi model`` of ``report_dcalc``) gives back the pi with the pin's capacitance on its far node.

The 2 ps floor of the wire row allows 31% to 50% of the 4 to 6.4 ps wire at the fixed points, so a SPEF that carries only the signal's own two thirds of the pi's resistance read 0.8734 on ihp-sg13g2 and passed. ``tests/test_dcalc.py`` therefore holds OpenSTA's wire delay of each pi, at both fixed points of each kit, both input transitions and both edges of the CLK pin, to the wire delay of that pi's own ngspice run within 5% or 0.2 ps, whichever is larger. The floor is twice the 0.1 ps by which OpenSTA's rounding at 4 digits can move a wire delay. The largest ratio was 0.276 on sky130A and 0.355 on ihp-sg13g2, and with ``tests/faults/spef_r_two_thirds.patch`` applied to a copy every row of both kits failed (runs of 2026-12-21). The same test takes the long point's rows too.

So the bench also holds one long point a kit, in ``whirl/pi_long_points.csv``, where the wire is long enough for the row's 5% term to govern. Only the Elmore pi is timed there, because the moment-matched pi is far outside its proven range on long lines (pi_delay ratio 3.78 on sky130A and 1.76 on ihp-sg13g2 at 5 mm). The point was chosen from transistor-level runs alone, before OpenSTA ran there, by ``python3 -m whirl long-search --kit KIT``. That command runs the Elmore pi and the reference at the kit's first fixed point's driver, case and resistivity (``buf_8``, narrow, 1 ohm cm) over the long class. Then it runs in steps of 0.25 mm between the class's last length that misses and its first that passes, and it takes the shortest length where the pi's least wire delay over both edges and input transitions is above 40 ps and its pi_delay ratio is at most 1. That is 5.25 mm on sky130A (43.67 ps, ratio 0.359; 5 mm gave 39.60 ps) and 7.25 mm on ihp-sg13g2 (42.33 ps, ratio 0.640; 7 mm gave 39.46 ps), from the search at commit 1dcf587 (runs of 2026-12-21). The list also names the delay calculator the point is timed under, which is the one that OpenSTA over the whole study names for the point's group (below), and ``make study`` fails if the two disagree. Where that calculator is not one whose ``report_dcalc`` prints a pi, the driver's delay and slew are read from ``report_checks`` at the driver pin.

The sign-off fault ``spef_ff_units`` writes the capacitances in fF under ``*C_UNIT 1 PF``, which makes every wire a thousand times heavier with no warning from OpenSTA, and must fail sta_dcalc by value.

The figures below are from the sign-off runs of the clean-clone ``.ci/run`` at commit 4e92af7 on 2 cores (2026-12-21). The fault's figures are from the sign-off's own run of ``spef_ff_units``.

.. list-table::
   :header-rows: 1

   * - kit
     - ``dcalc_err_pct``
     - ``path_err_pct``
     - ``wire_err_ratio``
     - largest where
     - ``spef_ff_units``
   * - sky130A
     - 1.687
     - 1.853
     - 0.681
     - driver slew of the Elmore pi at the long point of 5.25 mm, rising at 30 ps (797.6 against 811.29 ps); load slew there, rising at 150 ps (801.1 against 816.22 ps); wire delay there, falling at 150 ps (42.2 against 43.69 ps)
     - sta.dcalc_err_pct 100660
   * - ihp-sg13g2
     - 2.470
     - 2.585
     - 0.442
     - driver slew of the Elmore pi at the long point of 7.25 mm, rising at 150 ps (701.3 against 719.06 ps); load slew there, rising at 30 ps (705.1 against 723.81 ps); wire delay there, falling at 150 ps (41.4 against 42.33 ps)
     - sta.dcalc_err_pct 100024

The long point holds every worst figure. There OpenSTA's driver delays stand within 0.4% of ngspice, and its slews at the driver pin come out 1.7% (sky130A) and 2.5% (ihp-sg13g2) below ngspice on the rising edge. Its wire delay is 0.8 to 1.5 ps short of ngspice's 42 to 44 ps, within 0.68 of the row's 5% term. Over the fixed points alone the same run gives 1.48%, 1.42% and 0.035 on sky130A and 2.01%, 2.09% and 0.036 on ihp-sg13g2, as before the long point came in. In that ``.ci/run`` the sta bench took 10 s on sky130A and 6 s on ihp-sg13g2 after ``pi_delay``, whose 13 s and 12 s ran the fixed points, while pytest had already run the long point into the shared cache. From an empty cache on 2 cores (``taskset -c 2,3``, with that CI on the other two cores), ``pi_delay`` took 7.0 s and 11.5 s and then the sta bench 8.0 s and 22.2 s, the long point's reference included.

Checks of the measurements
--------------------------

The reference and the peer share the measure lines with every model, so the measurements are checked on their own in ``tests/test_measurements.py``. The template itself measures an ideal ramp through 2 kohm into a pi of 50 fF, 100 ohm and 50 fF, where the near node follows one pole of 200 ps and the far node lags it by R C_far = 5 ps. The driver delay must come within 6 ps, and the load slew and the driver slew within 3%, of the single-pole forms, and the wire delay within 25% of R C_far, for every edge. The same bench behind an ideal inverting source checks the sense of each edge. Clock-to-Q of ``sky130_fd_sc_hd__buf_8`` driving the Elmore pi of 2 mm into ``sky130_fd_sc_hd__dfxtp_1`` is held within 0.5 ps of a second simulation of the same circuit whose edges and measure lines are written in the test. Two planted patches must each make these tests fail: ``output_edge_input_sense.patch`` (the driver output measured with the input's sense) and ``slew_10_90.patch`` (slews at 10% and 90%). The sign-off configuration of sky130A runs both as faults, because both kits share that code. The CLK pin capacitance is held within 5% of the small-signal capacitance integrated over 49 DC levels of the pin (``tests/test_cells.py``).

Step control
------------

ngspice picks each step by its truncation-error control, up to a largest step that we set for each bench. It is 5 ps on sky130A and 2 ps on ihp-sg13g2 for lines of 2 mm and more, and 3 ps on sky130A and 1 ps on ihp-sg13g2 for lines shorter than that. The constant-RLC lines (``rlc_rule`` and both lines of the peer) run at 1 ps on both kits. The print step stays at 1 ps. Every figure was first taken at a largest step of 1 ps, and the larger steps are held to that run by the reference's own convergence bound, 0.5% or 0.2 ps of each figure.

The kits differ because of their top metal. The narrow sky130A line has a loop resistance of 27.2 ohm/mm, which damps it, while the ihp-sg13g2 line has 8.25 ohm/mm. The constant-RLC lines carry L_0 with no loss that grows with frequency, so there they ring, and a crossing inside the ringing moves with the step. Every variant of the plan and the reference ran at the kits' steps and at 1 ps, behind both drivers at 0.5 and 2 mm of the narrow case at 1 ohm cm (step-control runs of 2026-12-21). The largest change of any figure, as a share of the bound:

.. list-table::
   :header-rows: 1

   * - kit
     - driver
     - ``rlc_rule``, 0.5 mm
     - ``rlc_rule``, 2 mm
     - every other model, 0.5 mm
     - every other model, 2 mm
   * - sky130A
     - ``buf_8``
     - 0.460
     - 0.209 or less
     - 0.421 (``ladder_21_2``, falling load slew at 30 ps)
     - 0.213 (``ladder_21_2``, clock-to-Q of falling Q)
   * - sky130A
     - ``inv_4``
     - 0.578
     - 0.706
     - 0.458 (reference, rising wire delay at 30 ps)
     - 0.257 (reference, falling wire delay at 30 ps)
   * - ihp-sg13g2
     - ``buf_8``
     - 0.166
     - 0.716
     - 0.111 (``ladder_11_rule``, falling load slew at 30 ps)
     - 0.180 (``ladder_21_1``, rising wire delay at 30 ps)
   * - ihp-sg13g2
     - ``inv_4``
     - 3.278
     - 1.786
     - 0.625 (``ladder_11_rule``, rising load slew at 30 ps)
     - 0.242 (``ladder_11_rule``, falling wire delay at 30 ps)

Behind ``sg13g2_inv_4`` the wire delay of ``rlc_rule`` at 0.5 mm read -0.22 ps at 1 ps and 0.44 ps at 2 ps, so ``rlc_rule`` runs at 1 ps. At a largest step of 3 ps on ihp-sg13g2 a wire delay of 3 to 7 ps of the CI sample moved by 1.77 of the bound, and at 5 ps by 2.70. A tighter error control did not help, as reltol 1e-4 at 5 ps still moved one by 2.49. On short sky130A lines the far-end slews fall to 43 ps, and 5 ps moved a load slew at 0.5 mm by 1.10 of the bound. The LTRA line convolves its history at each step, and at the kits' steps it moved a wire delay of 38 ps at 7 mm on ihp-sg13g2 by 1.71 of the bound, so it keeps 1 ps, and its constant-RLC twin runs at the same step.

``tests/test_step_control.py`` keeps the comparison on a fixed set of each kit, on the CI sample's case at 1 ohm cm: ``ladder_11_rule`` behind each driver at 2 mm and the reference behind ``buf_8`` there, ``ladder_11_rule`` and the reference behind the inverter at 0.5 mm, where the step of short lines applies, and the moment-matched pi at the kit's first pi point. Every figure of each bench must stay within the bound of its 1 ps run, ``driver_slew`` of the pi included, which the OpenSTA bench reads. The set moved by 0.458 on sky130A (the reference behind ``inv_4`` at 0.5 mm, rising wire delay at 30 ps) and 0.625 on ihp-sg13g2 (``ladder_11_rule`` behind ``inv_4`` at 0.5 mm, rising load slew at 30 ps). With the steps set to 10 ps and 5 ps on sky130A and to 3 ps on ihp-sg13g2, the same set moved by 1.246 (the moment-matched pi's clock-to-Q of falling Q at 30 ps) and 1.003, and the test failed. The test does not hold the long class or 13.5 ohm cm, whose figures were compared at both steps in the runs below.

The wide case's top metal has a third of the narrow case's resistance, 2.75 ohm/mm on ihp-sg13g2, and rings harder. Behind ``sg13g2_inv_4`` at 0.5 mm a largest step of 2 ps moved the reference's rising wire delay at 30 ps by 1.411 of the bound from the 1 ps run, and ``ladder_11_rule`` by 1.059; at 2 mm they stayed within 0.573 behind either driver. So ihp-sg13g2 lines shorter than 2 mm take 1 ps, and at 0.5 mm that step stayed within 0.514 of a run at 0.5 ps (``ladder_11_rule``, rising load slew at 30 ps) and 0.501 for the reference. On sky130A wide the kit's steps stayed within 0.398 of 1 ps behind both drivers at 0.5 and 2 mm (step probes of 2026-12-21). ``tests/test_step_control.py`` holds the reference and ``ladder_11_rule`` behind the inverter at 0.5 mm of the wide case to a run at a finer step: 1 ps on sky130A and 0.5 ps on ihp-sg13g2.

At the fast corners the drivers' edges are faster. On sky130A ff the kit's steps stayed within 0.479 of a run at 1 ps on the fixed set (the reference behind ``buf_8`` at 2 mm, clock-to-Q of falling Q at 30 ps), within 0.599 on the wide short pair against 1 ps, and within 0.416 behind either driver on the wide line at 3.8 and 9 mm. On ihp-sg13g2 fast the fixed set stayed within 0.726 at 2 ps, but on the wide line at 3.8 mm behind ``sg13g2_buf_8`` 2 ps moved the reference's falling wire delay at 30 ps by 1.622 of the bound from the 1 ps run, so every line at ihp-sg13g2 fast takes 1 ps. There 1 ps stayed within 0.557 of a run at 0.5 ps on the fixed set and within 0.473 on the wide line at 2, 3.8 and 9 mm behind either driver. The slow corners kept the kits' steps: sky130A ss within 0.249 and ihp-sg13g2 slow within 0.888 (the wide short pair against 0.5 ps), step probes of 2026-12-22. ``tests/test_step_control.py`` holds the fixed set and the reference behind ``buf_8`` at 3.8 mm of the wide case at each kit's fast corner to a run at half its own step or 1 ps, whichever is finer. With the 1 ps step of ihp-sg13g2 fast taken out, it fails there at 1.622.

The twin and the reference each carry the scatter of their own steps, so ``reference_change_ratio`` of the CI sample reads 0.1077 on sky130A and 0.0061 on ihp-sg13g2 at the kits' steps, where it read 0.0007 and 0.0004 with every bench at 1 ps, both far inside its bound (see "Results of the CI sample").

In a quiet stretch ngspice takes the largest step over and over, and the sum can land a few zeptoseconds short of the next source breakpoint. The step it then takes to the breakpoint does not converge, and the run stops with "Timestep too small". Under the window lines of 2026-12-20 this stopped 16 decks of the sky130A long class at 1 ps and 5 decks at 5 ps, such as the ``inv_4`` deck of the Elmore pi at 10 mm, which missed the edge at 23.956 ns by 1.5e-21 s. A deck that stops this way runs again with every window 0.1 ps longer, which moves each edge against the steps before it, and then 0.2 ps longer. A third stop fails the bench with the simulator's message. Figures are read from the start of each window, so the longer windows change only how far each node has settled, which the settle check holds within 0.1% of the supply. ``tests/test_step_control.py`` runs that 10 mm deck under its old windows, which stops at its first run and runs at its second. Under the window lines of the settle run no deck of the sky130A long class stopped this way.

Results of the CI sample
------------------------

The figures below come from the sign-off's runs of ``python3 -m whirl bench timing`` and ``python3 -m whirl bench pi_delay`` in the clean-clone ``.ci/run`` at commit c44d550, pinned to 2 cores (run of 2026-12-21). The swapped pi fault is ``tests/faults/pi_caps_swapped.patch``, which the sign-off applies to a copy. Each ratio is the worst over every figure, edge and input transition. The time of each bench is the span of its command log, and pytest had already run a few of its decks in the same run cache (the reference at 2 mm and the pi points).

.. list-table::
   :header-rows: 1

   * - kit
     - resistivity
     - named model (elements)
     - its worst unseen ratio
     - ``ladder_32_rule`` unseen
   * - sky130A
     - 1 ohm cm
     - ``elmore_pi`` (3)
     - 0.224
     - 0.008
   * - sky130A
     - 13.5 ohm cm
     - ``elmore_pi`` (3)
     - 0.272
     - 0.007
   * - ihp-sg13g2
     - 1 ohm cm
     - ``elmore_pi`` (3)
     - 0.263
     - 0.002
   * - ihp-sg13g2
     - 13.5 ohm cm
     - ``elmore_pi`` (3)
     - 0.263
     - 0.002

.. list-table::
   :header-rows: 1

   * - kit
     - ``timing.reference_change_ratio``
     - ``timing.peer_err_ratio``
     - ``pi_delay.err_ratio``
     - swapped pi fault
     - timing bench on 2 cores
   * - sky130A
     - 0.1077 (``inv_4``, 13.5 ohm cm, 4 mm, rising wire delay at 30 ps)
     - 0.6292 (4 mm, rising wire delay at 30 ps)
     - 0.6035
     - caught at 2.6067
     - 110 s
   * - ihp-sg13g2
     - 0.0061 (``inv_4``, 13.5 ohm cm, 4 mm, falling wire delay at 30 ps)
     - 0.1547 (3 mm, rising wire delay at 30 ps)
     - 0.4177
     - caught at 2.0114
     - 192 s

The narrow top-metal line of the medium class is short enough next to the drivers' own resistance that the Elmore pi, the cheapest model of the plan, passes every figure on both kits and both resistivities. No bench failed in this run. With the peer's ladder at the kit's step, the peer read 0.580 and 0.449, and on ihp-sg13g2 three quarters of that was step scatter.

At the slow and fast corners the CI sample ran through the same bench from an empty run cache of its own on 2 cores (``taskset -c 0,1``, runs of 2026-12-22), with its model named over the three corners. The sky130A sample took 217 s over the three corners and the ihp-sg13g2 sample 453 s, and the bench at the slow and fast corners then read every run from the cache in 4 s. On ihp-sg13g2 the Elmore pi misses the training lengths at fast (1.005 and 1.010), so ``rc_2`` is named, and it reads 1.0031 and 1.0056 on the unseen lengths at fast. It is left out of both answers there and stands on the printed list, so at fast the figure holds ``ladder_32_rule`` alone. The typical figures above were taken before the corners, with the Elmore pi named on sky130A, where it stays, and on ihp-sg13g2, where ``rc_2`` now reads 0.2535 at typ.

.. list-table::
   :header-rows: 1

   * - kit, corner
     - ``timing.unseen_err_ratio``
     - ``timing.reference_change_ratio``
     - ``timing.peer_err_ratio``
   * - sky130A tt
     - 0.2717
     - 0.1087
     - 0.6292
   * - sky130A ss
     - 0.1890
     - 0.0274
     - 0.7120
   * - sky130A ff
     - 0.3321
     - 0.1176
     - 0.6049
   * - ihp-sg13g2 typ
     - 0.2535
     - 0.0062
     - 0.1547
   * - ihp-sg13g2 slow
     - 0.1752
     - 0.0121
     - 0.1200
   * - ihp-sg13g2 fast
     - 0.0064 (``ladder_32_rule``)
     - 0.0020
     - 0.2154

The other two length classes of the same driver, case and resistivities ran on their own through ``study.run_sample``, each pinned to 2 cores (runs of 2026-12-21). No bench failed, and ``elmore_pi`` was named in every group.

.. list-table::
   :header-rows: 1

   * - kit
     - class
     - ``unseen_err_ratio``
     - ``reference_change_ratio``
     - ``peer_err_ratio``
   * - sky130A
     - short
     - 0.1330
     - 0.0932
     - 0.1760
   * - ihp-sg13g2
     - short
     - 0.1068
     - 0.0589
     - 0.1081
   * - sky130A
     - long
     - 0.8052
     - 0.0777
     - 0.7836 (10 mm, rising wire delay at 30 ps)

The ihp-sg13g2 long class was not run here.

Whole study
-----------

``make study`` runs the release-1 proof and then the whole study, ``whirl/release2.py``: both kits at their three corners, the narrow and wide cases, both drivers, 1 and 13.5 ohm cm and the three classes, 48 groups at each corner. The decks of both kits and every corner share one pool in two stages, as in the CI sample: every plan variant, the extractor's pi, the reference and both lines of the peer at the nine training lengths, with the twins of every driver, case and resistivity at the longest training length of each class, then the named model, ``ladder_32_rule``, the extractor's pi and the reference at the unseen lengths. The pool prints its state at each twentieth of a stage's decks. Every run goes through the run cache, so a second ``make study`` builds the same decks and reads their results.

The extractor's pi is the pi that an RC extractor writes for the route: the signal's own resistance, without the shields in series, and C_0, split in halves like the Elmore pi. It is no variant of the plan and is never named, and its benches measure the driver-pin slew like the other pi models. On sky130A narrow its resistance is 18.12 ohm/mm against the loop's 27.19.

The gate is the sample's: a named model that misses an unseen length at the typical corner fails the command, so does ``ladder_32_rule`` at any corner in a group with a named model, and so does a group with no judged model. A named model that misses an unseen length at a slow or fast corner is left out of its group's answer, as a cell that misses there is left out of that corner's library, and the group goes on the printed list as ``whirl:study_left_out_KIT_CASE_DRIVER_RES_CLASS`` with the ratio. Its ratios stay in the report, and ``timing.unseen_err_ratio`` no longer counts it at the corner where it misses. A group where no variant passes its training lengths at every corner is a result: the report gives its best variant and ratio, and the group goes on the printed list as ``whirl:study_no_model_KIT_CASE_DRIVER_RES_CLASS``, where ``ladder_32_rule``'s unseen ratio is reported and does not gate. The twins of each kit, corner, case and class give that class's ``reference_change_ratio`` and the peers at its training lengths its ``peer_err_ratio``; a class that misses either, a peer that cannot run and every failed bench go on the printed list under ``whirl:study_``, and do not fail the command, because neither is an accuracy row. The report, ``report/release2.md``, gives for each group the named model, its worst training ratio over the corners and its unseen ratio at each corner, the (3,2) ladder's unseen ratio, the element counts and the extractor's pi; at the typical corner, for each family the shortest training length at which a member misses and the finest member with the shortest length at which it passes, and the inductance window; the drivers' drive; bin counts of the error ratio by kit, corner, model order and resistivity; the CPU-s by corner and kind of bench; and every miss. ``build/report/release2/`` holds the same text, four histograms and ``figures.csv``, whose rows name their corner. OpenSTA times the models of the typical corner only, on our committed typical libraries.

The drive of each driver is the least-squares slope of its 50% delay against load over every load of our committed Liberty's ``cell_rise`` and ``cell_fall`` table, at the first input transition at or above 30 ps (50 ps in both libraries). It reads an effective resistance over the table's whole load axis, which reaches 1.5 pF, and is not the transistors' own. ``tests/test_release2.py`` holds it to a table made by hand, delay = 50 ps + 1000 ohm x C, which reads 1000 ohm.

The inductance window is the figure of merit of Ismail, Friedman and Neves ("Figures of merit to characterize the importance of on-chip inductance"): inductance can matter where tr / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C), with R_dc, L_0 and C_0 per unit length and tr the fastest driver-output transition (20 to 80% of the supply, derated as the header says) of the Elmore pi's bench at each training length. The lower bound is the length whose round-trip time of flight equals the edge, the upper one where the line's attenuation takes over. ``tests/test_release2.py`` holds both bounds to a hand calculation at R 10 ohm/mm, L 0.4 nH/mm, C 100 fF/mm and tr 50 ps (3.95 and 12.6 mm).

Results of the whole study
~~~~~~~~~~~~~~~~~~~~~~~~~~

From the whole study of 2026-12-22 (``make study`` on the machine's 8 cores; the first line of ``report/release2.md`` names the commit of the report's run, which read every result from the run cache). Named over the three corners, the Elmore pi holds 35 of the 48 groups. At the typical corner alone it held 44, and in nine of those it misses a training length at the fast corner, where the drivers' edges are fastest. On sky130A narrow behind ``sky130_fd_sc_hd__buf_8`` over the long class it reads 1.388 and 1.431 at ff (1 and 13.5 ohm cm), and ``rc_2`` (5 elements) is named, at 0.317 and 0.306 worst over the corners. On sky130A wide behind ``sky130_fd_sc_hd__clkinv_4`` at 13.5 ohm cm over the short class it reads 1.259 at ff, and ``ladder_21_1`` (14 elements) is named. On ihp-sg13g2 wide behind ``sg13g2_inv_4`` it reads 1.187 to 2.636 at fast over the medium and long classes, and ``ladder_21_4`` (44 elements) is named in three groups and the moment-matched pi in the fourth (13.5 ohm cm, medium, 0.852). On ihp-sg13g2 narrow behind ``sg13g2_buf_8`` over the medium class it reads 1.005 and 1.010 at fast, and ``rc_2`` passes the training lengths at 0.986 and 0.991 but reads 1.0031 and 1.0056 on the unseen ones there, so it is left out of both groups' answers and they stand on the printed list. On ihp-sg13g2 wide behind ``sg13g2_buf_8`` ``ladder_21_4`` stays named over the medium class, while over the long class it misses at fast and ``ladder_32_rule`` (1,852 and 1,837 elements) is the cheapest that passes, at 0.096 and 0.076. Each change above comes from a miss at the fast corner. The worst unseen ratio of a named model in an answer is 0.678 at the typical corner and 0.491 at the slow one (sky130A wide ``buf_8`` short at 13.5 ohm cm, the Elmore pi), and 0.923 at the fast one (ihp-sg13g2 narrow ``buf_8`` long at 1 ohm cm, the Elmore pi), and ``ladder_32_rule`` reads at most 0.124 over the corners, so the gate held. The Elmore pi, the model of the typical study, read 1.165 at sky130A ff on narrow ``buf_8`` at 13.5 ohm cm and 9 mm and 2.370 at ihp-sg13g2 fast on wide ``inv_4`` at 1 ohm cm and 9 mm, where the named ``rc_2`` and ``ladder_21_4`` read 0.235 and 0.263 (``python3 -m whirl bench corner_points`` at each corner, 2026-12-22). The extractor's pi, the inductance window and the families below are those of the typical corner.

The extractor's pi misses in 30 of the 48 groups. It passes in 15 of the 16 short groups (sky130A wide behind ``inv_4`` at 13.5 ohm cm reads 1.006, at 0.5 mm) and in three ihp-sg13g2 wide medium groups (up to 0.910), and elsewhere reads 1.175 to 9.961 (sky130A wide at 10 mm), mostly on a wire delay, where the missing shield resistance shows. Worst over both drivers and resistivities, it first misses at 2 mm on sky130A narrow, 3 mm on sky130A wide and ihp-sg13g2 narrow, and 3.8 mm on ihp-sg13g2 wide (``figures.csv`` of the same run). So the signal's own resistance, which an extraction-to-SPEF flow writes for this shielded route, is not enough from those lengths on.

No training length of any kit, case and driver lies inside the inductance window: the upper bound is 4.4 mm (sky130A narrow), 13.4 mm (sky130A wide), 9.94 mm (ihp-sg13g2 narrow) and 37 mm (ihp-sg13g2 wide), but the driver-output transitions put the lower bound past each length. The criterion and the study agree on 7 of the 8 kit, case and driver sets, where an RC-only model passes at every training length. They disagree on ihp-sg13g2 wide behind ``sg13g2_buf_8``, the strongest driver on the line of least resistance, where no RC-only model passes at 4, 5, 7 and 10 mm though the criterion says inductance cannot matter there.

The peer misses on ihp-sg13g2: 1.117 on the narrow short class (``inv_4`` at 0.5 mm) and 1.438, 2.041 and 1.391 on the wide short, medium and long classes, each on a wire delay behind ``sg13g2_inv_4``. Both lines hold constant L_0 with little resistance, so they ring, and the driver output's crossing moves with the step: on the wide line at 1 mm the wire delay of the dense constant-RLC ladder read 0.856, 0.631 and 0.068 ps at largest steps of 1, 0.5 and 0.25 ps, and LTRA's 0.137, 0.204 and 0.217 ps, and the pair came within 0.297 of the bound at 0.25 ps (that probe ran under the narrow case's windows). At 0.5 ps the narrow pair at 0.5 mm read 0.313 and the wide pair at 5 mm 0.656, while at 4 mm the wide pair stayed at 1.59 at 0.5 and 0.25 ps under the narrow case's windows (peer step probes of 2026-12-21). The peer still runs at 1 ps. The peer on sky130A narrow behind ``sky130_fd_sc_hd__clkinv_4`` at 10 mm did not run: its shortest part is three windows, 23.953 ns, past 0.9 of LTRA's span of 21.457 ns. At the slow and fast corners the peer misses on ihp-sg13g2 too, behind ``sg13g2_inv_4``: at slow 1.201 on the narrow short class and 2.451 and 1.268 on the wide short and medium classes, and at fast 1.313 and 2.484 on the wide short and long classes. Four more peers of sky130A narrow did not fit LTRA's span (``buf_8`` at 10 mm and ``inv_4`` at 7 and 10 mm at ss, ``inv_4`` at 10 mm at ff). Every class's reference converged at every corner (``reference_change_ratio`` at most 1 on every kit, corner, case and class).

The whole study's ngspice CPU time over the three corners is 33,072 CPU-s in the report's cost table of the run of 2026-12-22: on sky130A 2,992 at tt, 4,345 at ss and 2,795 at ff, and on ihp-sg13g2 6,143 at typ, 9,539 at slow and 7,258 at fast, from the runs' own usage, where a deck that variants of one network share counts once. The slow corners cost most, because their windows are longest, and ihp-sg13g2 fast runs every line at 1 ps. The twins and references take 13,985 CPU-s of it, 42%. From an empty cache the training lengths of every corner ran as one pool of 7,197 decks on 7 workers, and the unseen lengths as one of 856, with other jobs on the machine beside them, so their wall times are not given. The ihp-sg13g2 fast wide decks then ran again under that case's new windows (606 training and 76 unseen decks). Before the corners, the whole study of the typical corner took 12,898 CPU-s and 33 min 22 s on 8 cores from an empty cache (run of 2026-12-21), and a ``make study`` from the full cache took 60 s on 6 cores, the proof included.

OpenSTA over the whole study
----------------------------

The study answers at transistor level. The flow asks which SPEF and which of OpenSTA's delay calculators keep the arrival at the far cell within the pass mark. So once the whole study has run, ``make study`` writes every model that a SPEF can carry at every length of every group and times it with OpenSTA on our committed library (``whirl/sta_study.py``). Those models are the Elmore pi, the moment-matched pi, the extractor's pi, ``rc_2`` to ``rc_16`` and ``rc_rule``. The rest of the plan holds inductors or silicon lumps, which a SPEF net for OpenSTA cannot carry.

Each SPEF is read from the same subcircuit that the model's ngspice bench simulates. ``spef.ladder_of`` walks the chain of resistors from port ``in`` to port ``out`` and sums the capacitors to ``ref`` on each node, and it refuses an inductor, a capacitor that does not go to ``ref``, a branch or a node off the chain. The net is written as one ``*D_NET route`` with the driver pin at the near node and the CLK pin at the far node. Between them lie the nodes ``route:1``, ``route:2`` and on, with a ``*CAP`` on every node and a ``*RES`` on every section. A pi is the ladder of two nodes, so the fixed points' SPEF text did not change. ``spef.problems`` holds a written file to its ladder: one net, every section present, the total equal to the sum of the model's capacitances, and each node and resistor in order with its value. ``tests/test_spef.py`` plants a missing node, a wrong total and nodes out of order in a ladder, and each must fail. It also reads every model's SPEF at 0.5 and 10 mm on both kits, holds its total to C_0 times the length, and has OpenSTA read it with no warning. ``tests/test_dcalc.py`` holds OpenSTA's wire delay of ``rc_2`` on ihp-sg13g2 ``buf_8`` at 2.5 mm to the Elmore delay of the two-section ladder into the CLK pin, (R/2)(3C/4 + C_pin) + (R/2)(C/4 + C_pin) = 20.625 ohm x 0.2438 pF = 5.03 ps, within 5% at both edges and transitions. ``tests/faults/spef_r_low.patch`` makes it fail.

The calculators that serve an NLDM library are ``dmp_ceff_elmore`` (the default), ``dmp_ceff_two_pole`` and ``arnoldi``, each set with ``sta::set_delay_calculator``. ``prima`` needs output current waveforms and falls back to ``dmp_ceff_elmore`` on an NLDM library: ``tests/test_sta_study.py`` gets the same ``report_checks`` text from both on ``rc_4`` at one point, and a different one from ``arnoldi``, so ``prima`` is not run. A calculator name that OpenSTA does not know fails the run with its own error ("delay calculator nocalc not found"), and the stage refuses one outside the three before any run. Each run sets one calculator in a fresh OpenSTA process. In one process, OpenSTA 3.1 gave ``dmp_ceff_two_pole`` a wire delay of 0.0000 ns on the moment-matched pi of ihp-sg13g2 ``buf_8`` at 2.5 mm after ``dmp_ceff_elmore`` had timed the same net, and 0.0040 ns when it ran first. The figures are read from ``report_checks`` alone, because ``arnoldi`` prints no pi in ``report_dcalc``. They are the arrival and slew at the driver pin and at the CLK pin, both edges, at input transitions of 30 and 150 ps.

A pair of SPEF and calculator passes a length where the arrival and the slew at the CLK pin lie within 5% or 2 ps of the driver on the dense reference line of the group's resistivity, at both edges and both transitions. Per group (kit, case, driver, resistivity, class) the passing pair of fewest SPEF elements on every training length is named, with a tie going to the cheaper calculator (in the order above) and then to the plan's order. It is judged on the unseen lengths, and a named pair that misses there fails ``make study``, as in the study. A group where no pair passes is a result. The report gives the best pair's ratio beside the study's own named model, and the group stands on the printed list as ``whirl:sta_no_spef_KIT_CASE_DRIVER_RES_CLASS``. The arrival holds the driver's delay too, so its 5% bounds the wire more loosely than the study's own mark, which holds each figure alone. The report therefore also gives the named pair's wire delay against the reference's. It also gives each calculator's worst wire delay against the same model's own ngspice run per kit, case and class, which is what the calculator loses. ``build/report/release2/sta_figures.csv`` holds every row.

The study runs only the named variant and the (3,2) ladder at the unseen lengths, and the extractor's pi is no variant, so the stage runs each model's own bench at every length through the same cache and costs it. Here every model is written at every length as a reported figure, and the proven-range rule stays with the sta bench. A model whose ngspice or OpenSTA run fails gives no figure there and stands on the printed list by name (``whirl:sta_failed_KIT``).

Results of OpenSTA over the whole study
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``make study`` of 2026-12-21 on 8 cores with the study's cache full (the first line of ``report/release2.md`` names the commit of the report's run). The Elmore pi under ``dmp_ceff_elmore`` is named in 47 of the 48 groups. That includes the four ihp-sg13g2 wide ``buf_8`` groups of the medium and long classes, where the study names the RLC ladder ``ladder_21_4`` and the Elmore pi's SPEF reads up to 0.680 on the training lengths and 0.704 on the unseen ones, because 5% of an arrival of hundreds of ps takes in what the pi loses on the wire. Its wire delay alone reads 1.78 to 3.98 of the study's mark against the reference's there, and 1.30 on sky130A narrow behind ``buf_8`` over the long class, where the arrival passes at 0.612. In the 48th, sky130A wide behind ``sky130_fd_sc_hd__clkinv_4`` at 13.5 ohm cm over the short class, no pair passes. The best is the moment-matched pi under ``dmp_ceff_elmore`` at 1.0135, at 0.5 mm on the falling arrival at 30 ps (99.1 ps against the reference's 94.3 ps), where the study names the Elmore pi at 0.999 and the Elmore pi's SPEF reads 1.0347. The wire delay is under 0.31 ps there, and the miss lies in the driver's delay. At 13.5 ohm cm the silicon lowers the capacitance that the reference's driver sees on a fast edge (94.0 ps of driver delay against 98.4 ps at 1 ohm cm), which no SPEF of C_0 carries, and our Liberty adds about 0.5 ps to the Elmore pi's own 98.7 ps. The group stands on the printed list. The extractor's pi under the default calculator, what an extraction flow gives, passes in 47 groups too, at up to 0.822, although at transistor level it misses in 30.

``dmp_ceff_two_pole`` tracks each model's own wire delay best, within 0.489 of the bound on every kit, case and class. ``dmp_ceff_elmore`` stops tracking it on the sky130A narrow long class (1.456, the Elmore pi behind ``buf_8`` at 10 mm), and ``arnoldi`` on the long classes of sky130A narrow (2.468), ihp-sg13g2 narrow (1.216) and sky130A wide (1.019), each on the Elmore pi behind ``buf_8`` at 10 mm. Elsewhere every calculator stays within 0.744.

The stage ran 960 model benches, 292 of them new beyond the study's (144 on sky130A and 148 on ihp-sg13g2), which took 497 ngspice CPU-s of the stage's 1,671 CPU-s over every bench it read. OpenSTA ran 5,760 processes, one a SPEF, calculator and input transition. In the first run of the stage, a ``make study`` of the work before commit 3421360 with every new bench still to run, the whole stage took 117 s on 8 cores, within its 10-minute budget, 67 s of it in the models' own runs and 49 s (322 CPU-s) in OpenSTA. The report's run, which read every bench from the cache, took 45 s, 42 s of it in OpenSTA.

Runs and memory
---------------

Each bench has a deck of its own, so that a change to one model re-runs only its own decks and no bench takes its steps from another. Up to five sky130A benches used to share a deck, because loading the kit's models through its ``.lib`` card took about 6 s. Through the model section (see the README) it takes 0.6 s, and at the largest step of 5 ps the 26 variant benches at 3 mm took 43.7 CPU-s in decks of their own against 50.9 in six shared decks (run of 2026-12-21). Decks start costliest first, the twins ahead of the rest, by their window times their benches, each bench weighted by its line's unknowns, so that no core ends a round on a twin alone. The pool sizes itself by each deck's memory estimate (the kit's models, each bench, the line's unknowns and the saved vectors over the window) to stay under 3 GB, and a deck whose peak, measured on the ngspice process itself, passes its estimate stops the bench.

The table gives the ngspice CPU-s a bench of each kind, at 1 ps through the ``.lib`` card (before) and at the steps above through the model section (after), over the benches of each length class of the CI sample's driver, case and resistivities that ran both ways. Each column is a class, and each cell reads before and then after. The medium class before is ``.ci/run`` at commit f0bc96e, and the other runs were pinned to 2 cores with other runs beside them on the machine's other cores (runs of 2026-12-21). The sky130A long class before stopped after its training lengths, so it holds 64 benches.

.. list-table::
   :header-rows: 1

   * - kit
     - kind
     - short (0.5 to 1.5 mm)
     - medium (2 to 4 mm)
     - long (5 to 10 mm)
   * - sky130A
     - variant
     - 6.44, 1.43
     - 7.21, 1.90
     - 20.75, 2.36
   * - sky130A
     - reference
     - 14.88, 2.10
     - 23.76, 5.03
     - 105.42, 18.01
   * - sky130A
     - peer
     - 8.80, 3.18
     - 12.35, 7.96
     - 27.95, 13.27
   * - sky130A
     - twin
     - 33.26, 5.46
     - 98.09, 21.56
     - 622.15, 100.06
   * - sky130A
     - all benches, CPU-s
     - 944, 195
     - 1,401, 366
     - 2,884, 431
   * - ihp-sg13g2
     - variant
     - 3.48, 1.52
     - 5.97, 2.38
     - 13.75, 6.12
   * - ihp-sg13g2
     - reference
     - 5.99, 2.48
     - 18.84, 8.60
     - 112.34, 67.64
   * - ihp-sg13g2
     - peer
     - 4.32, 3.38
     - 7.63, 5.60
     - 21.28, 16.90
   * - ihp-sg13g2
     - twin
     - 16.76, 5.80
     - 83.52, 50.54
     - 637.00, 368.87
   * - ihp-sg13g2
     - all benches, CPU-s
     - 471, 207
     - 1,143, 553
     - 5,261, 2,939

Before the windows of the settle run and the constant-RLC lines at 1 ps, the CI sample itself, from an empty cache on 2 cores, took 186.8 s of wall time and 336 CPU-s on sky130A, and 331.5 s and 635 CPU-s on ihp-sg13g2 (runs of 2026-12-21). The peers gain least, as the LTRA line keeps 1 ps, and the ihp-sg13g2 twins and references least of the rest, as their transistors are evaluated at every step of 2 ps. With the windows and steps of today the timing bench took 110 s and 192 s in the clean-clone ``.ci/run`` at commit c44d550 (see "Results of the CI sample"), where ``make lib`` took 106 s and 196 s against 237 s and 458 s at commit a540021 with the same characterization code, so the machines of the two runs differ and their times do not compare.
