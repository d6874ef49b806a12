Liberty of the driver and load cells
====================================

OpenSTA times our reduced wires only with a Liberty view of the cells at their ends, so we characterize the study's drivers and loads ourselves, with ngspice, on the kits' own SPICE netlists and device models. These are the netlists that the sign-off simulates again.

=========== ============================================================ =================
kit         cells                                                        corner
=========== ============================================================ =================
sky130A     sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__clkinv_4,            tt, 1.8 V, 25 C
            sky130_fd_sc_hd__dfxtp_1
ihp-sg13g2  sg13g2_buf_8, sg13g2_inv_4, sg13g2_dfrbp_1                    typ, 1.2 V, 25 C
=========== ============================================================ =================

``python3 -m whirl lib --kit KIT`` writes ``build/lib/KIT_tt/`` at the kit's typical corner, and ``--corner`` names another (see "Corners" below). The committed copy under ``lib/`` must equal it, which the sign-off's rebuilt check holds (Liberty figures within 1% or 0.5 ps). From each kit's Liberty we read only the header: the delay and slew thresholds, the slew derate, the units, and the nominal voltage and temperature. No cell group of a kit Liberty is read, and no table is copied. Areas are the SIZE of the cell's MACRO in the kit LEF. The code is in ``whirl/cells.py`` (decks, measurement, refinement and searches) and ``whirl/liberty.py`` (the library).

Transients
----------

Every input edge is a straight ramp whose time between the header's slew thresholds is the index transition times the slew derate, which is also the sign-off's default driver waveform. Each point of a table is one instance of the cell with its own supply source, its own input sources and its own load capacitor, so many points share one deck (``decks/char_tran.sp``) without loading each other. A sky130A deck holds up to 16 points and an ihp-sg13g2 deck 4. The sizes date from when the sky130A models took 7.5 s a deck to load, where the model section (see the README) now takes 0.5 s. Decks of 2 points (with longer windows grouped apart) cut the arcs' CPU time by 43% on sky130A and 28% on ihp-sg13g2 but moved internal power at large loads past the rebuilt check's 1% (the Q rise_power of sky130_fd_sc_hd__dfxtp_1 at 1.5 ns and 600 fF went from 0.0199 to -0.0151 pJ, run of 2026-12-21), because that figure is a small difference of large energies, so the sizes stay. The loads in one deck lie within a factor of 4, since a deck's windows follow its largest load and its step its smallest.

The parts of a kit (each cell's arcs, the flip-flop's constraints, each cell's pins and leakage) run at once and hand their decks to one pool of ``--jobs`` ngspice processes, so that no core waits while one part runs the last decks of a round.

A transient is a fixed sequence of segments, each started by one input edge. Every segment ends with a check that each output has settled within 2% of its rail, and a deck that fails it runs again with twice the settling time, at most three times in all. The decks of sky130_fd_sc_hd__dfxtp_1 whose largest load is 1 pF or more start at twice the settling time, since every such deck failed the check at the first. Delays run from the input threshold of the moving pin to the output threshold of the output, and transitions between the slew thresholds, divided by the slew derate. Both crossings of each measure must lie inside the segment.

======================= ====================================== ==============================================
segment                 edge (indexed unless noted)            what it gives
======================= ====================================== ==============================================
``a_rise``, ``a_fall``  A rises, A falls                       the buffer or inverter arc
``load_zero``           CLK rises and falls, fast              Q = 0 from an unknown state
``d_rise``              D rises                                energy of D with Q still
``clock_q_rise``        CLK rises                              CLK to Q rise (Q_N fall)
``clock_fall``          CLK falls                              energy of CLK with Q still
``d_fall``              D falls                                energy of D
``clock_q_fall``        CLK rises                              CLK to Q fall (Q_N rise)
``clock_rise_quiet``    CLK rises after a fast fall, D = Q     energy of CLK with Q still
``load_one``            D rises and CLK rises, fast            Q = 1 (sg13g2_dfrbp_1 only)
``clear``               RESET_B falls                          the clear arcs of Q and Q_N with CLK high
``clear_release``       RESET_B rises                          energy of RESET_B
``load_one_2``          CLK falls, rises and falls, fast       Q = 1 with CLK low
``clear_clock_low``     RESET_B falls                          the clear arcs of Q and Q_N with CLK low
======================= ====================================== ==============================================

On sg13g2_dfrbp_1 the clear runs twice with D high, first with CLK high and then, at the end of the sequence, with CLK resting low. Each run gives the clear arcs of Q and Q_N in its own state, which the library writes with ``when : "CLK"`` and ``when : "!CLK"``. The state matters: at 30 ps and 27.5 fF on Q_N the rise of Q_N takes 288.3 ps with CLK high and 305.8 ps with CLK low. The clear with CLK low comes last so that every segment before it runs from the same history as in a sequence without it. A segment that moves an output from an input whose arcs all hold in other states fails the run, and so does an arc edge that no segment times.

Fast edges take 20 ps between the slew thresholds. The segments that give only the energy of an input whose edge moves no output (``clock_rise_quiet`` and ``clear_release``) run at the index transition only in decks that hold the smallest load, because the library reads that energy there alone. Elsewhere ``clock_rise_quiet`` is left out, and RESET_B rises fast ahead of the clear with CLK low. On sg13g2_dfrbp_1 each point is run twice, once with the load on Q and once on Q_N, the other output left open. A load on Q_N moved the clock-to-Q rise of Q by 10 ps at 50 fF, so a shared load would not be the arc the table claims.

ngspice runs with reltol 1e-4 and trtol 1, so that quiet stretches take long steps while edges take short ones. The largest step is 5 ps in the arc and pin decks, or 2% of the output's R C in a deck of large loads only, and 100 ps in the constraint searches, where the clock-to-Q of sky130_fd_sc_hd__dfxtp_1 into 5 fF moved by 1.3 ps at most against a 1 ps step. At a 100 ps largest step a slow input ramp into a small load gave output transitions 4 ps too long: the rise transition of sky130_fd_sc_hd__clkinv_4 at 600 ps and 0.5 fF read 65.8 ps in the library, where the sign-off's simulation gave 61.4 ps and a 1 ps step 61.1 ps. An arc deck whose smallest load gives an output R C of 10 ps or less, from the rough output resistances in ``whirl/cells.py``, runs at a twentieth of the trtol. Its edges are fast enough that the 2 ps floor sets their allowance, and the refinement judges each table with these same runs, so their own error must stay well inside it. At trtol 1 such transitions read 0.16 to 0.35 ps above a converged run (largest step 0.5 ps), and at a twentieth of the trtol within 0.07 ps, at the eight grid points we compared (runs of 2026-12-23). Just past the bound, at 16.25 fF behind ``sky130_fd_sc_hd__clkinv_4`` at ss (R C of 13 ps), the run at trtol 1 lies 0.10 ps above, a thirtieth of the 3 ps allowance of its 60 ps transition. The tighter decks make the six libraries of ``make lib`` take 1.049 times as long, 572 s against 546 s in two paired runs on 2 cores from an empty run cache (2026-12-23). A deck that stops with "Timestep too small", as a sg13g2_dfrbp_1 deck did at trtol 1 on a fast clock edge, runs again at twice and then seven times its first trtol.

Index grids
-----------

Each cell has one grid of input transition by output load, shared by all its arcs. The loads run past the total capacitance of the longest study line (about 1.2 pF on sky130A and 2 pF on ihp-sg13g2, the release-1 targets).

=========== ======================================= ==============================================
kit         start transitions (ps)                  start loads (fF)
=========== ======================================= ==============================================
sky130A     10, 50, 200, 600, 1500                  0.5, 5, 50, 200, 600, 1500
ihp-sg13g2  10, 50, 200, 800, 2500                  0.5, 5, 50, 300, 1000, 2500
=========== ======================================= ==============================================

Every round simulates the midpoint of each interval of one axis at every point of the other axis, and the centre of every grid cell, where both axes lie halfway and the curvatures of transition and load add up. A point misses where a delay or transition there differs from the table's bilinear interpolation, read as OpenSTA reads an NLDM table (``cells.interpolate``), by more than 5% or 2 ps, whichever is larger. A one-axis midpoint that misses is a candidate for its own axis. A centre that misses is a candidate for one axis where splitting that axis alone would bring the centre within the bound, and for both axes where neither split would (``cells.centre_axes``). After a split of the transition axis the table reads the centre as the mean of the two transition midpoints on the cell's edges, which are already simulated, and likewise for the load axis. Where both splits would do, the centre goes to the axis that leaves the smaller error, unless that axis is full and the other is not. Each axis takes its candidates, the worst first, until it holds 12 points. The next round probes the new intervals and cells, and the command prints the worst judged point of every table on the final grid.

Inside a grid cell the error over its allowance can peak off the centre, toward the smaller transitions and loads, where the figure and so the allowance are smaller while the bend is still large. So once a round adds no point, a cell whose centre or one of its four edge midpoints reads above 0.8 of the bound, in any table, is also judged at 0.4 of its transition axis and 0.2, 0.3, 0.4 and 0.5 of its load axis (``cells.CLOSE_SHARE``, ``cells.INSIDE``). Where a figure grows by a factor r across the cell under an even bend, its error over 5% of itself peaks at 1/(1 + sqrt(r)) of the axis, which is 0.4 for r of 2.2. Such a point that misses is treated as a centre that misses, and the rounds go on. The table at the point after a split is read from the half cell that holds it, whose corners are the cell's corners and edge midpoints, which are already simulated (``cells.split_reading``). For example, the ihp-sg13g2 typ cell_rise of ``sg13g2_buf_8`` in the cell of 50 to 200 ps and 5 to 50 fF read 0.97 at the centre and 1.09 at 110 ps and 14 fF, before these points were judged. The closeness and the points come from a probe of 2026-12-26 on the six libraries of ``make lib`` as the code of commit 38727fc built them, with the characterization's own runs at steps of a tenth of each axis. Of the 272 cells that read above 0.4 at their judged points, 9 read above the bound inside. Each of those had read above 0.85 at its judged points, and its worst inside point lay at 0.1 to 0.5 of its load axis, in 6 of them at 0.4 of the transition axis. The four points find 7 of the 9 cells. The same four at 0.6 of the transition axis as well would find 8, but took make lib 1.10 times as long (paired runs of 2026-12-26), and 4 points at 0.4 and 0.6 of both axes would find 6. The same probe on the libraries of commit ac257bd (112 cells above 0.6, flip-flops above 0.7) found three cells above the bound inside. In ``sky130_fd_sc_hd__buf_8`` fall_transition at ss it read 1.011 at 1050 ps and 14 fF, where a converged run reads 0.959. In ``sg13g2_buf_8`` rise_transition at fast it read 1.047 at 440 ps and 125 fF and 1.010 at 530 ps and 150 fF, in the two cells of 200 to 800 ps and 50 to 300 fF, where converged runs read 1.110 and 1.059. That table stands in ``signoff/pending``.

Take a grid of ``sky130_fd_sc_hd__buf_8`` at tt that holds the cell of 600 to 1500 ps and 5 to 50 fF unsplit, as the start grid does. The cell's four one-axis midpoints hold cell_rise within 0.88 of the allowance, while at the centre (1050 ps, 27.5 fF) ngspice gives 187.54 ps against the interpolated 174.86 ps, 1.35 times the allowance. Splitting the transition axis would leave 0.63 of it there and splitting the load axis 0.76, so that centre goes to the transition axis. The fall_transition at the same centre lies 1.30 times its allowance off and goes to the load axis (0.44 against 0.93).

The refinement is an accuracy check of our own, so a miss never stands in ``signoff/pending`` and is never given a larger bound. A cell with a table that still misses when its axis is full is left out of the written library, the command names it with the table, the point and the ratio, and it exits with 1, which fails ``make lib`` and CI. The count was 10 until the cell_fall table of ``sky130_fd_sc_hd__clkinv_4`` missed with its load axis full (the midpoint at 1500 ps and 10.6 fF lay 1.107 times its allowance from the table).

Flip-flops
----------

Setup and hold of D against the rising CLK, and on sg13g2_dfrbp_1 recovery and removal of RESET_B against it, are found by bisection at each point of a 2 by 2 grid of constrained-pin and clock transitions (10 ps and the largest start transition), with Q loaded by 5 fF. The offset runs between the two 50% crossings. Each search first runs at the upper end of its span, the sum of both full ramps and 0.5 ns, where it must work. Ten halvings follow, so the result lies within about 1 ps at 10 ps edges, and within 11 ps (sky130A) or 17 ps (ihp-sg13g2) where both edges are slowest. A search that worked at every middle then runs at the lower end, minus the span, where it must fail; any other search has already failed inside the span, which is all the lower end would show. The library takes the least offset that worked. The cell works where Q takes the value it should, crosses its output threshold no later than 10% past the clock-to-Q of the same search at its upper end, and ends within 10% of its rail. For removal it works where Q stays within 10% of its rail after the clock edge. Q that does not move counts as a failure. The sign-off re-simulates each constraint and expects the cell to work at it and to be disturbed 30% short of it.

Pins and power
--------------

Input capacitance is charge over swing of a 100 ps ramp up and down, the mean of both, with every other input held at each of its levels, and the largest over those states. Leakage comes from a transient per input state and, for a flip-flop, per stored Q, set by a fast clock pulse. The clock then takes the level of the state, and only after it the other inputs, so that D never moves on a clock edge. The power is the supply's plus that of every input held high, which feeds gate leakage of its own (sg13g2_inv_4 with A high: 216 pW from the supply, 320 pW in all). ngspice's default gmin of 1e-12 S across every junction carried three quarters of the sky130A leakage (sky130_fd_sc_hd__buf_8 with A high: 45.6 pW, and 10.0 pW at 1e-15 S), so the leakage runs use 1e-15 S. The internal nodes of a flip-flop then take about a millisecond to settle (sky130_fd_sc_hd__dfxtp_1 with CLK low, D high and Q low read 30.5 pW at 10 us, 19.6 pW at 0.1 ms and 18.5 pW at 1 ms), so the current is averaged over the last 0.2 ms of a 1 ms quiet stretch. The library gives each state with its ``when`` and their mean as ``cell_leakage_power``.

Internal power integrates the supply current over the segment in which the arc's output moves, less the mean leakage over that segment and, where the output rises, less the load's C V^2. The energy of a flip-flop event goes to the internal power of Q, measured with the load on Q. The internal power of the clear comes from the ``clear`` segment with CLK high and carries no ``when``. An input whose edge moves no output gets a pin internal power from its quiet segment at the smallest load, in the state the sequence leaves there and without a ``when``. The release of RESET_B on sg13g2_dfrbp_1, for example, is taken with CLK and D high, where it returns 1.39 fJ to the supply at 50 ps, while with both low it returns 2.55 fJ.

Checks of our own
-----------------

The sign-off checks the reading, logic, arcs on and off the grid, constraints, capacitance, leakage, energy and the comparison with the kits' tables, and we write no test of them. ``tests/test_characterize.py`` holds the refinement to cases just inside and just past 5% and 2 ps at a midpoint and at a centre, the choice of the worst midpoint in both orders along each axis and of the worst centre in both orders, the axes a missing centre takes, a centre missing at the count limit, a cell just inside and just past its closeness of 0.8, a point inside a cell just inside and just past the bound, the worse of two inside points in both orders where one place is left, the half-cell reading after a split against a hand calculation, a garbled or missing simulated figure at a centre and at an inside point, the committed sky130A table of ``sky130_fd_sc_hd__buf_8`` against ngspice at two points off the grid in both axes, a table whose corners all differ with a bend in the last interval of each axis, the count limit, the worst point it reports, a cell left out on a miss, the bisection in both orders and at its ends, the pass criterion of a constraint trial, the retry on a too small step, and the interpolation off the grid in both axes and in the last interval on a table whose corners all differ.

Driver tables are held to converged runs written in the test, a straight ramp on A into a lumped capacitor at a largest step of 0.5 ps, which must agree with 1 ps within 0.02 ps. The committed slow-corner driver tables must come within 5% or 2 ps of them at three points between grid points (``sg13g2_buf_8`` rise and fall transition at 125 ps and 0.5 fF, ``sky130_fd_sc_hd__clkinv_4`` fall transition at 87.5 ps and 10.625 fF). So must two tables at points inside a grid cell, where they missed while only centres and midpoints were judged: ``sg13g2_buf_8`` cell_rise of the ihp-sg13g2 typical library at 110 ps and 14 fF, and ``sky130_fd_sc_hd__clkinv_4`` fall transition of the sky130A ss drivers at 80 ps and 10.625 fF. The characterization's own runs must come within a twentieth of that allowance at two grid points, where they lay 0.29 and 0.20 ps off at trtol 1, and a test holds the tighter trtol to decks just inside and just past 10 ps.

The clear arc of Q_N with CLK low is held to a transient written in ``tests/test_characterize.py``, in which a fast clock pulse stores Q = 1 and CLK rests low before RESET_B falls at 30 ps with 27.5 fF on Q_N. It runs through the characterization's own deck and must come within 5% or 2 ps of the library's table at that point, interpolated from the grid. The test reads the committed library, and also the one that ``WHIRL_LIB`` names, such as one just built.

The sign-off does not simulate the release energy of RESET_B, as no input sequence of its own shows it, and it does not check ``max_capacitance`` or ``max_transition``. A second simulation written in the test holds the release energy at 50 ps to the library's within 10% or 0.1 fJ (-1.392 fJ against -1.415 fJ in the run of 2026-12-21), and a test holds both limits to the ends of each cell's grid.

The clock-to-Q of the study's own measurement code is held at one point to the sign-off's CLK-to-Q simulation of our library, after each sign-off run (``python3 -m whirl clock-to-q --kit KIT``, run by ``make test``). It reads the ``ngspice_ps`` and the slew and load of the CLK-to-Q delay items in the sign-off's ``report.json``, drives the flip-flop's CLK through the study's stimulus with an ideal ramp of that slew, and must come within 5% or 2 ps. The other Q edge at the same point must lie outside that allowance, so each run shows that the check would catch a swapped edge.

``sta/`` maps a 4-bit Johnson counter onto each written library with Yosys and times it with OpenSTA (``tests/test_mapping.py``). Two register-to-register paths of the counter are then held to transistor level (``python3 -m whirl johnson-path --kit KIT``, run by ``make test`` on the libraries just built). Both run from the flip-flop of count[3] into D of the flip-flop of count[0]. The mapped path is the counter as Yosys maps it, through sky130_fd_sc_hd__clkinv_4 on sky130A and straight from Q_N on ihp-sg13g2, where dfflibmap folds the inverter into sg13g2_dfrbp_1. For the inverter path, techmap puts the inverter onto the library before dfflibmap runs, so on ihp-sg13g2 it stays in the netlist and the path runs from Q through sg13g2_inv_4. On sky130A both mappings give the same netlist. ngspice runs the whole mapped netlist on the kit's cells, so every net carries the real pins of its fanout, while the output ports are left open as OpenSTA's port load is set to 0. An ideal clock with edges of 100 ps between the slew thresholds and a period of 5 ns runs the counter from its operating point for 10 cycles, and D is measured on edges after the first two. The arrival runs from the CLK crossing of 50% rising to the D crossing of 50% of its own edge, and OpenSTA's arrival at D with the same clock transition must lie within 10% of it on both edges of both paths. On the committed libraries it gave the figures below (runs of 2026-12-21). A largest step of 1 ps in place of 5 ps moved the ngspice arrivals by 0.3 ps at most.

The check must also be able to see a library whose rise and fall tables are swapped, so on each kit one path must have ngspice arrivals more than 10% apart. On ihp-sg13g2 those of the mapped path lie 8.2% apart and those of its three Q-to-D paths 9.5%, so the mapped counter alone cannot show the swap. The inverter path's lie 10.65% apart, and a library with its delay and transition tables swapped fails there by 13.5% on the rising edge (``tests/test_johnson_path.py``). That margin is thin. A kit whose paths all lie within 10% of their own two arrivals fails the tests, because its row ``whirl:johnson_swap_KIT`` counts as an accuracy row and may not stand in ``signoff/pending``. The command prints a note for each path whose edges lie within the bound.

=========== ======== ====== ============== ============== =======
kit         path     D edge OpenSTA (ns)   ngspice (ns)   error
=========== ======== ====== ============== ============== =======
sky130A     both     rise   0.2367         0.2327         1.7%
sky130A     both     fall   0.2874         0.2959         2.9%
ihp-sg13g2  mapped   rise   0.1574         0.1584         0.6%
ihp-sg13g2  mapped   fall   0.1719         0.1726         0.4%
ihp-sg13g2  inverter rise   0.2439         0.2398         1.7%
ihp-sg13g2  inverter fall   0.2722         0.2684         1.4%
=========== ======== ====== ============== ============== =======

Corners
-------

Each kit has a typical, a slow and a fast corner, fixed in ``whirl/corners.py``. Every kit header gives ``process : 1``, so the corner's model section and the sign-off's process come from the table, and only the voltage and temperature are read from the header of the kit Liberty it names. That header's ``default_operating_conditions`` must be the one in the table, or the run stops.

=========== ====== ================================ ============= ========= =====================
kit         corner kit Liberty (its header)         model section process   voltage, temperature
=========== ====== ================================ ============= ========= =====================
sky130A     tt     sky130_fd_sc_hd__tt_025C_1v80    tt            tt        1.80 V, 25 C
sky130A     ss     sky130_fd_sc_hd__ss_100C_1v60    ss            ss        1.60 V, 100 C
sky130A     ff     sky130_fd_sc_hd__ff_n40C_1v95    ff            ff        1.95 V, -40 C
ihp-sg13g2  typ    sg13g2_stdcell_typ_1p20V_25C     mos_tt        tt        1.20 V, 25 C
ihp-sg13g2  slow   sg13g2_stdcell_slow_1p08V_125C   mos_ss        ss        1.08 V, 125 C
ihp-sg13g2  fast   sg13g2_stdcell_fast_1p32V_m40C   mos_ff        ff        1.32 V, -40 C
=========== ====== ================================ ============= ========= =====================

The corner is made once, at the command line (``--corner``, the typical one by default), into the conditions that every deck, the Liberty writer, the Johnson path check and the clock-to-Q check take: the header, the supply, the temperature and the model section. A corner name that is not in the table fails with the kit's names. The library is named by the process, as the typical one is: ``python3 -m whirl lib --kit ihp-sg13g2 --corner slow`` writes ``build/lib/ihp-sg13g2_ss/whirl_sg13g2_ss.lib``, and ``--part drivers`` writes the kit's two drivers alone under a name ending in ``_drivers``. Each library has a ``summary.json`` beside it with each cell's grid, its worst judged point and whether it was kept. The grid refinement is the same at every corner. At the typical corner a cell whose table still misses fails the build. At a slow or fast corner the library is written without that cell, the command names the table, point and ratio and passes, and the sign-off then fails on the missing cell unless ``signoff/pending`` lists it as ``NAME:liberty:CELL/CORNER/present`` with its ratio. The timing benches take their corner from the same table (see the timing study's "Selection").

CI signs off the typical libraries and the drivers at the slow and fast corners (``signoff/whirl_sky130_drivers.toml``, ``signoff/whirl_sg13g2_drivers.toml``). ``make lib`` builds those. The whole corner libraries, flip-flops included, are built by ``make corner-libs`` and signed off by ``make release`` (``signoff/release/``), which also runs the Johnson path and clock-to-Q checks at every corner. ``python3 -m whirl corners`` prints the table of every library written with its kit median and worst arc from the sign-off's reports.

Yosys maps a small design onto every library written (``python3 -m whirl map``, run by ``make test``). A library with a flip-flop maps the Johnson counter. A driver library has none, and there dfflibmap stops with "D flip-flops are not supported", so it maps ``sta/chain.v`` instead, an inverter, a buffer, an inverter and a buffer kept through synthesis and put onto the library's own cells by techmap. OpenSTA times it from port to port under a virtual clock (``sta/chain.tcl``), with the same no-warning checks. ``tests/test_corners.py`` holds each new corner's ``sky130_fd_sc_hd__buf_8`` or ``sg13g2_buf_8`` delay at 50 ps and 50 fF to a second simulation whose deck is written in the test, within 2% or 1 ps on both edges. With the edges swapped it fails at all four corners.

Results at the corners
~~~~~~~~~~~~~~~~~~~~~~

The grids, worst points, kit medians and worst arcs below are from the libraries of ``make lib`` and ``make release-signoff`` on 6 cores (2026-12-26), built from the code of commit ac257bd, in which the refinement judges points inside the grid cells that come near the bound. Each library was signed off by ``signoff run`` and read by ``python3 -m whirl corners``, which is not the sign-off's own verdict. Every cell was kept at every corner, and each library passed its sign-off. The worst point is the largest error of any delay or transition table against its interpolation, as a share of 5% or 2 ps, over the points that the refinement judges on the final grid: every one-axis midpoint and cell centre, and the four inside points of each cell whose centre or edge midpoints read above 0.8. The kit median is the sign-off's median error against the kit's tables of that corner on plain netlists, bounded at 25%. The worst arc is the largest delay or slew entry against the sign-off's ngspice run, as a share of 5% or 2 ps of the nearest side state.

========== ====== =========================================== =========== ========================= ============== ===================================================
kit        corner grids (transitions x loads)                 worst point worst point at            kit median (%) worst arc
========== ====== =========================================== =========== ========================= ============== ===================================================
sky130A    tt     buf_8 8 x 7, clkinv_4 9 x 11, dfxtp_1 5 x 6 0.850       clkinv_4 cell_fall        13.16          0.599 (dfxtp_1 CLK-Q fall, between)
sky130A    ss     buf_8 5 x 6, clkinv_4 9 x 10, dfxtp_1 5 x 6 0.994       buf_8 cell_rise           19.22          0.302 (clkinv_4 slew A-Y fall, between)
sky130A    ff     buf_8 8 x 8, clkinv_4 9 x 12, dfxtp_1 5 x 6 0.987       clkinv_4 cell_fall        8.99           0.721 (clkinv_4 delay A-Y fall, between)
ihp-sg13g2 typ    buf_8 8 x 7, inv_4 9 x 11, dfrbp_1 5 x 7    0.992       dfrbp_1 CLK-Q_N cell_fall 5.28           0.756 (dfrbp_1 delay CLK-Q rise)
ihp-sg13g2 slow   buf_8 7 x 7, inv_4 9 x 11, dfrbp_1 5 x 7    0.966       buf_8 rise_transition     4.76           0.628 (dfrbp_1 RESET_B-Q_N when !CLK rise, between)
ihp-sg13g2 fast   buf_8 8 x 6, inv_4 9 x 11, dfrbp_1 5 x 7    0.966       buf_8 rise_transition     4.91           0.861 (dfrbp_1 CLK-Q_N rise, between)
========== ====== =========================================== =========== ========================= ============== ===================================================

At the worst points of the sky130A rows at ss and ff and the ihp-sg13g2 rows at slow and fast, and at ``sg13g2_inv_4`` cell_rise of the typ row (0.976 at 80 ps and 9.5 fF), a converged run (a largest step of 0.5 ps, as in the tests) gave 0.993, 0.987, 0.981, 1.060 and 0.977 of the allowance, against the refinement's 0.994, 0.987, 0.966, 0.966 and 0.976. So ``sg13g2_buf_8`` rise_transition at fast misses at its worst point, 320 ps and 125 fF, and by 1.110 at 440 ps in the same cell, where the characterization's own run reads 1.041, because its runs there lie about 0.2 ps above converged runs. The worst point of the ihp-sg13g2 typ row lies in a flip-flop table, and no converged run was made there. The driver libraries of CI give the same grids and, for their cells, the same worst points, and kit medians of 18.32% (sky130A ss), 8.25% (ff), 7.32% (ihp-sg13g2 slow) and 7.78% (fast), because their medians cover the drivers alone. The load axis of ``sky130_fd_sc_hd__clkinv_4`` at ff is full at 12 points, so a cell that needs more there would be left out.

The Johnson counter's paths and the clock-to-Q check below are from ``make release`` at commit 2ed6c24 (2026-12-21), on the libraries of that commit, and were not run again on the libraries above. The Johnson counter's paths at each corner, OpenSTA's arrival at D against ngspice on the kit netlists:

========== ====== ======== ========== ========== ========================== ==========================
kit        corner path     rise error fall error rise (ns), OpenSTA/ngspice fall (ns), OpenSTA/ngspice
========== ====== ======== ========== ========== ========================== ==========================
sky130A    ss     both     2.58%      0.87%      0.3731/0.3637              0.4587/0.4627
sky130A    ff     both     0.57%      4.58%      0.1688/0.1679              0.2042/0.2140
ihp-sg13g2 slow   mapped   0.99%      0.97%      0.2335/0.2312              0.2529/0.2505
ihp-sg13g2 slow   inverter 2.89%      2.34%      0.3707/0.3603              0.4079/0.3986
ihp-sg13g2 fast   mapped   1.59%      1.42%      0.1125/0.1143              0.1203/0.1220
ihp-sg13g2 fast   inverter 0.23%      0.42%      0.1699/0.1695              0.1855/0.1847
========== ====== ======== ========== ========== ========================== ==========================

Every path holds within 10%. On sky130A the two edges of each path lie 21% apart, so a swapped library would show. On ihp-sg13g2 at the slow and fast corners they lie only 6.3% to 9.6% apart, so no path there can show swapped rise and fall tables, and the command says so in its notes (row K2 of the design review). The clock-to-Q of the study's code holds to the sign-off's simulation at every corner, at 0.002 to 0.608 of its allowance. At sky130A ff, though, the sign-off's rising point (50 ps, 0.5 fF) has the two Q edges 5% apart, so that point cannot show a swapped edge, and the command fails there (row K1).

Characterizing every cell of a corner took 150 s (sky130A ss), 161 s (ff), 288 s (ihp-sg13g2 slow) and 237 s (fast) on 2 cores (``taskset -c 2,3``, with a clean-clone CI on cores 0 and 1). Two more corners of both kits would add about 836 s to ``.ci/run``, and their sign-off and path checks more, against the 1,209 s of the clean clone at c162faa. That would leave no room for the third of variation between runs under the 45-minute bound, so CI builds and signs off the drivers alone at the slow and fast corners, and ``make release`` does every cell. In the clean-clone ``.ci/run`` at 2ed6c24 on 2 cores, which passed in 1,079 s, the drivers took 30 and 47 s on sky130A (ss, ff) and 11 and 15 s on ihp-sg13g2 (slow, fast), and their sign-off runs 5 s and 2 s, beside 121 s and 201 s for the typical libraries and 102 s and 213 s for their sign-off runs with the benches.
