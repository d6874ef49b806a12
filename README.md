# WHIRL

WHIRL (Wire Hierarchy Interconnect Reduced Ladders) tells a chip team how much wire model a long top-metal route needs before the timing of the cells at its ends stops changing. It works on the sky130A and ihp-sg13g2 kits under `$PDK_ROOT`.

A route is modelled as the single coplanar line of "Modeling Methodology for On-Chip Coplanar Transmission Lines over the Lossy Silicon Substrate" (Goren, Gordin and Zelikson), a signal between two grounded shields on the top metal, over lossy silicon. We read the metal stack from the kit's own technology files, compute closed-form per-unit-length targets R(f), L(f), C(f) and G(f), and synthesize a multisegment line with that paper's 20 sections a wavelength at fT. Each section holds the serial Z element (an RL ladder in Cauer form) between two halves of the parallel Y element (C_oxo plus GC lumps with G = 2 pi Frel C). The shields carry the return current, so R_dc is a loop resistance, the signal in series with both shields in parallel. On sky130A narrow it is 27.19 ohm/mm against 18.12 ohm/mm for the signal alone (release-1 report of `make study`, 2026-12-21), and an extractor's figure for the signal net will be the lower one.

ngspice AC runs of the synthesized line give its two-port, and the proof reads the R, L, C and G of one section from it (the N-th root of the line's ABCD). These must lie within 5% of the targets at frequencies the synthesis never used. That per-section reading checks the synthesized networks and the netlist that carries them, whatever the section count. Read as a uniform distributed line, the same runs also carry the segmentation error of the rule, and at 20 sections a wavelength that reading misses 5% at fT (row whirl:proof_distributed_rule of `signoff/pending`). The report gives it at 20, 40 and 80 sections a wavelength. The method is in `doc/proof.rst`.

Release 2 ties the lines to timing. Each line model is driven by a kit driver at transistor level (sky130_fd_sc_hd__buf_8 or clkinv_4, sg13g2_buf_8 or inv_4) and loaded by the CLK pin of a kit flip-flop (sky130_fd_sc_hd__dfxtp_1, sg13g2_dfrbp_1), and its driver delay, wire delay, load slew and clock-to-Q are compared with those of a dense reference ladder. Of the 19 variants in the plan (two pi models, RC ladders and ladders swept in sections and in order), the cheapest that stays within 5% or 2 ps of the reference on the training lengths at the kit's typical, slow and fast corners is named and then judged at each of them on lengths it never ran at. The wires stay at the typical interconnect corner throughout. The method and its checks are in `doc/timing_study.rst`.

OpenSTA needs a Liberty view of those drivers and loads, so WHIRL characterizes the three cells of each kit with its own ngspice runs at the typical corner and writes one library per kit (`lib/sky130A_tt/`, `lib/ihp-sg13g2_tt/`). The slow and fast corners of each kit (sky130A ss and ff, ihp-sg13g2 slow and fast) come from one corner table in `whirl/corners.py`, and `--corner` picks one; CI builds and signs off the drivers there, and `make release` every cell. The tables run past the capacitance of the longest study line, and each axis gains points where a simulated midpoint, cell centre or point inside a cell differs from the interpolation by more than 5% or 2 ps, up to 12 points an axis. A cell whose table still misses is left out of the library and the build fails. The flip-flops have clock-to-Q, setup and hold by bisection, and on sg13g2_dfrbp_1 the clear arcs with recovery and removal. The method is in `doc/cells.rst`. Yosys maps a 4-bit Johnson counter onto each library and OpenSTA times it (`sta/`).

Each pi at the fixed pi points is written as SPEF and timed by OpenSTA on our library, and its driver delay, driver-pin slew, wire delay and arrival at the load's CLK pin are held to the same runs in ngspice. The sta bench also times the Elmore pi at one long point a kit (`whirl/pi_long_points.csv`), where its wire delay passes 40 ps. The whole study asks the same question of the flow: every pi and every RC ladder is written as SPEF at every length and timed under three of OpenSTA's delay calculators, and the report names the cheapest SPEF and calculator for each group (`doc/timing_study.rst`, "OpenSTA on the pi points" and "OpenSTA over the whole study").

## Set-up and use

On a fresh machine with the kits, ngspice 45, magic and `signoff` installed:

```
make study    # release-1 proof and the whole timing study of both kits, reports in build/report/ and their short copies in report/
make lib      # characterize the cells of both kits at the typical corner, and their drivers at the slow and fast corners, into build/lib/
make test     # pytest, make lib, signoff run on every configuration in signoff/, the clock-to-Q and Johnson path checks, Yosys on every library, the open items
make release  # make test, then every cell at the slow and fast corners (make corner-libs), signed off with signoff/release/, and the Johnson path and clock-to-Q checks at those corners
```

Both install the Python packages of `pyproject.toml` (numpy, scipy, pandas, matplotlib, spicelib, joblib and pytest) first. A single bench can be run on its own, and each prints its figures as `name = value` with comment lines that explain them.

| command | prints |
|---|---|
| `python3 -m whirl bench ac_proof --kit sky130A` (or `--kit ihp-sg13g2`, or `--corner hrhc` on sky130A) | `r_err_pct`, `l_err_pct`, `c_err_pct`, `g_err_pct` |
| `python3 -m whirl bench timing --kit KIT` | the CI sample of the timing study, run at every corner of the kit: `unseen_err_ratio`, `reference_change_ratio`, `peer_err_ratio` at the sign-off's corner (the typical one outside a sign-off run), and each group's model named over the corners |
| `python3 -m whirl bench corner_points --kit KIT` | `unseen_err_ratio` of the named model at each point of `whirl/corner_points.csv` for the sign-off's corner |
| `python3 -m whirl bench pi_delay --kit KIT` | `err_ratio` of both pi models at the fixed points in `whirl/pi_points.csv` |
| `python3 -m whirl bench sta --kit KIT` | `dcalc_err_pct`, `path_err_pct` and `wire_err_ratio` of OpenSTA on the SPEF of each pi at the fixed points and of the Elmore pi at the long point, with a comment line for each point, pi model, input transition and CLK edge that gives both tools' figures. The long point is timed under the delay calculator that its list names and the bench prints, and its driver figures come from `report_checks` where that calculator prints no pi in `report_dcalc`. The driver delay and the driver-pin slew are compared with the same pi's ngspice run, the slew taken at the driver output node there. The arrival at the CLK pin from port A and the slew at that pin are compared with the driver on the dense reference line. The wire delay is OpenSTA's CLK pin arrival less its driver pin arrival, against the same pi's ngspice wire delay, over max(5%, 2 ps). It writes each SPEF, the Verilog netlists and OpenSTA's run folders to `build/sta/KIT/` |
| `python3 -m whirl pi-search --kit KIT` | both pi models, the swapped moment-matched pi and the reference over 1 to 3 mm, from which the fixed points were chosen |
| `python3 -m whirl lib --kit KIT` | writes `build/lib/KIT_tt/`; comment lines give each cell's grid, the points simulated, the time of each part and the worst judged point of every table. A cell whose table misses the bound between points with its axis full is left out, and the command fails |
| `python3 -m whirl clock-to-q --kit KIT` | after `signoff run`, the study's clock-to-Q at the sign-off's CLK-to-Q points against the sign-off's own simulation of our library |
| `python3 -m whirl johnson-path --kit KIT [--lib PATH]` | `mapped_sta_rise_ns`, `mapped_ngspice_rise_ns`, `mapped_rise_err_pct`, the same for fall, `mapped_ngspice_rise_fall_spread_pct`, and the same under `inverter_`, which hold OpenSTA's arrival at D of two Johnson counter paths to ngspice on the kit netlists, one of the counter as Yosys maps it and one with its inverter mapped ahead of the flip-flops (on the committed library unless `--lib` names another) |
| `python3 -m whirl long-search --kit KIT` | the Elmore pi's least wire delay and its pi_delay ratio over the long class at the kit's first fixed pi point, then in steps of 0.25 mm below the class's first length that passes, and the shortest length where the wire delay is above 40 ps and the ratio at most 1, as a row of `whirl/pi_long_points.csv` without its calculator |
| `python3 -m whirl lib --kit KIT [--corner CORNER] [--part drivers]` | the library of the kit's cells (or its two drivers) at the corner, with a `summary.json` of each cell's grid and worst judged point beside it |
| `python3 -m whirl map LIB...` | Yosys and OpenSTA on each library: the Johnson counter, or an inverter and buffer chain on a library without a flip-flop |
| `python3 -m whirl corners` | the table of every library under `build/lib/` with its cells, grids, worst judged point, and the kit median and worst arc of its sign-off report |
| `python3 -m whirl settle --kit KIT [--corner CORNER] [--case wide] [--reference OHM_CM]` | the time each node of the `rc_16` bench (and of the reference at that resistivity, where given) took to settle after each edge, at 0.5 to 10 mm behind both drivers on the case (narrow by default), and the window line `a + b L` of each driver and CLK edge that `SETTLE_NS` in `whirl/study.py` holds for that corner and case |

The timing benches take the corner from the sign-off's `SIGNOFF_PROCESS` and run it as the corner table gives it (model section, supply, temperature and the thresholds of that corner's kit Liberty). A process that names no corner of the kit, or a `SIGNOFF_VDD` or `SIGNOFF_TEMP` other than that corner's header gives, is refused. The sta bench reads our committed typical library and runs at the typical corner only. Every bench uses as many ngspice runs at a time as the cores it may use (`--jobs` sets the count). Their largest steps are 5 ps on sky130A and 2 ps on ihp-sg13g2, 3 ps on sky130A and 1 ps on ihp-sg13g2 for lines under 2 mm, 1 ps for every line at ihp-sg13g2 fast, and 1 ps for the constant-RLC lines (`rlc_rule` and both lines of the peer). `tests/test_step_control.py` holds every figure, the driver-pin slew included, within 0.5% or 0.2 ps of a run at 1 ps on a fixed set of each kit: `ladder_11_rule` behind both drivers and the reference behind `buf_8` at 2 mm, `ladder_11_rule` and the reference behind the inverter at 0.5 mm, and the moment-matched pi at the first pi point, all on the narrow case at 1 ohm cm; and the reference and `ladder_11_rule` behind the inverter at 0.5 mm of the wide case against a finer step (1 ps on sky130A, 0.5 ps on ihp-sg13g2). At each kit's fast corner the same fixed set and the reference behind `buf_8` at 3.8 mm of the wide case are held to a run at half their own step or 1 ps, whichever is finer. The windows of each edge come from the settle run of each corner and case (`python3 -m whirl settle --kit KIT --corner CORNER --case CASE`). The method is in `doc/timing_study.rst`, "Testbench", "Step control" and "Runs and memory".

The release-1 report gives, for each kit, the stack and the file and line each value came from, the targets of each case (R_dc as the loop figure beside the signal's own resistance), fT of the core nmos at the typical corner's temperature, the orders the synthesis chose, the worst proof errors, the distributed reading at 20, 40 and 80 sections a wavelength, the transverse-ground cut-off of every case and resistivity with the silicon's relaxation frequency and regime, and the second checks of R and L (filament solve) and of C and G (field solve with complex silicon permittivity) for every case. PNG histograms of the signed errors and a Touchstone file (S parameters at 50 ohm) of each line that passes its proof go beside it in `build/report/`. The committed `report/release1.md` names on its first line the run that made it.

The release-2 report is the whole timing study: both kits at their typical, slow and fast corners, the narrow and wide cases, both drivers, both resistivities and the three length classes, every plan variant at the training lengths, the named model and `ladder_32_rule` at the unseen lengths, the reference's twin at the longest length of each class and the LTRA peer at every training length. `make study` prints the pool's progress (decks run of those to run, cache hits, workers) to the terminal and reads every run it has already made from the run cache. For each group (kit, case, driver, resistivity, class) `report/release2.md` gives the model named over the corners with its worst training ratio and its unseen ratio at each corner, the (3,2) ladder's unseen ratio, its element count against the reference's, and the extractor's pi (the signal's own resistance and C_0) as a reported figure. It also gives the length at which each family first misses and its finest member first passes, the window where inductance can matter by the figure of merit of Ismail, Friedman and Neves beside the lengths where the RC-only models stop passing, the drivers' drive from our Liberty, bin counts of the error ratio split by kit, corner, model order and resistivity, the CPU-s of each corner and kind of bench, and every miss. The families, the extractor's pi and the inductance window are given at the typical corner. A named model or a (3,2) ladder of a group with a named model that misses an unseen length at any corner, a group with no judged model, or a point of `whirl/corner_points.csv` that judges another model than its group's named one, fails the command. `build/report/release2/` holds the same report, the four histograms and `figures.csv`, every figure of every bench against what it is judged by. After the study, OpenSTA times every pi and RC ladder at every length of the typical corner under `dmp_ceff_elmore`, `dmp_ceff_two_pole` and `arnoldi`, with each model's own ngspice run through the same cache. The report names the cheapest SPEF and calculator of each group beside the transistor-level answer, and gives each calculator's worst wire delay against the same model's ngspice run per kit, case and class. A named SPEF that misses an unseen length fails the command, a group where none passes stands on the printed list, and `sta_figures.csv` holds every figure. The SPEF files and OpenSTA's run folders go to `build/sta_study/`. The method is in `doc/timing_study.rst`, "Whole study" and "OpenSTA over the whole study".

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, one thread a run, through `whirl/spice.py` |
| magic 8.3 | `tests/test_hand_checks.py` extracts three coplanar lines on sky130A to hold the hand reading of its met5 coefficients |
| Yosys 0.69 and OpenSTA 3.1 (`yosys`, `sta`) | mapping the Johnson counter onto our libraries and timing it, the arrivals of two of its paths against ngspice (`tests/test_mapping.py`, `tests/test_johnson_path.py`, `python3 -m whirl johnson-path`), and the delay calculation on the SPEF of each pi (`python3 -m whirl bench sta`, `tests/test_spef.py`, `tests/test_dcalc.py`) and of every RC model of the whole study (`make study`, `tests/test_sta_study.py`) |
| `signoff` | the project's sign-off; `make test` runs `signoff run` on each configuration in `signoff/`, which reads, simulates again and compares our libraries with the kits' tables |
| GNU make, patch | the two commands above and the fault tests |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is still on the list of open items in `signoff/pending`, which `make test` prints.

## Layout

| path | holds |
|---|---|
| `whirl/kits.py` | stack readers (sky130A magic tech file and hd tech LEFs, ihp-sg13g2 ITF) |
| `whirl/fields.py` | 2-D finite-difference solve of the cross-section (C_air, C_oxo, C_ox, C_inf and the current crowding) |
| `whirl/targets.py` | closed-form targets Z_t and Y_t |
| `whirl/ladder.py` | Z ladder and Y network synthesis, order search, frequency grids and the line subcircuit |
| `whirl/spice.py` | deck rendering, the run cache in `build/runs/` and the joblib pool |
| `whirl/devices.py` | kit simulation set-up and the fT run |
| `whirl/proof.py` | the AC two-port proof (method in `doc/proof.rst`) |
| `whirl/cutoff.py` | the transverse-ground cut-off (method in `doc/cutoff.rst`) |
| `whirl/filaments.py`, `whirl/second.py` | filament solve of R and L, and the second checks of the targets |
| `whirl/report.py` | the release-1 report, histograms and Touchstone files |
| `whirl/release2.py` | the release-2 report of the whole study: its gate, tables, histograms and CSV |
| `whirl/cells.py` | the kit cells at transistor level: ports, instance lines, and the characterization decks, grid refinement and constraint searches (method in `doc/cells.rst`) |
| `whirl/corners.py` | the corner table: each kit's corners, the kit Liberty whose header gives their voltage and temperature, the model section and the sign-off process |
| `whirl/liberty.py` | the Liberty writer and the scheduling of a kit's characterization |
| `whirl/corner_table.py` | the table of corners from the libraries written and the sign-off's reports |
| `whirl/clock_to_q.py` | the study's clock-to-Q against the sign-off's simulation of our library |
| `whirl/mapping.py` | the Yosys mapping and OpenSTA run of `sta/johnson.v`, and the Liberty reader with its delay tables |
| `whirl/johnson_path.py`, `decks/johnson_path.sp` | two register-to-register paths of the counter in ngspice against OpenSTA (method in `doc/cells.rst`) |
| `whirl/testbench.py` | input edges, measure lines and their reading, for `decks/timing.sp` |
| `whirl/reduce.py` | the Elmore and the moment-matched pi |
| `whirl/study.py` | the 19 variants, the extractor's pi, the reference, its twin and the LTRA peer, the windows and their settle run, the CI sample and the whole study's runs, the selection and the pi points |
| `whirl/pi_points.csv`, `whirl/pi_long_points.csv` | the fixed pi points and the long point of each kit, with the runs that chose them |
| `whirl/corner_points.csv` | the points that the corner_points bench judges at the slow and fast corners, each with its group's named model |
| `whirl/spef.py` | the SPEF writer of an RC ladder (a pi is one of two nodes), the ladder of a line model's subcircuit, a reader of the files it writes and their file checks |
| `whirl/dcalc.py`, `sta/dcalc.tcl` | OpenSTA on the SPEF of each pi at the fixed and long points: the netlist, the script, the parser of its reports and the three figures |
| `whirl/sta_study.py` | OpenSTA over the whole study: the models' own runs, every SPEF under each calculator, the named SPEF and calculator per group, and the report's tables |
| `whirl/pending.py` | reader of `signoff/pending`, which a test holds free of accuracy gates |
| `decks/` | SPICE deck templates |
| `signoff/` | sign-off configurations (the typical libraries with the benches, and the drivers at the slow and fast corners), the locked limits and `pending`; `signoff/release/` signs off every cell at those corners for `make release` |
| `lib/` | the committed copy of each library that CI writes, which the sign-off holds equal to the one just built |
| `sta/` | the Johnson counter and its OpenSTA script, and the chain (`chain.v`, `chain.tcl`) that a library without a flip-flop maps |
| `sta/johnson_path.tcl` | OpenSTA's arrival at D of each path, both edges |
| `sta/*.spef` | one SPEF a kit as `python3 -m whirl bench sta` writes it (the moment-matched pi of `buf_8` at its fixed point), named on its first line |
| `tests/` | pytest; `cases/` holds our own inputs, `fixtures/` files taken from elsewhere, `faults/` the planted test bugs |
| `doc/` | method notes, the timing study plan and the design review table |
| `report/` | the short committed copies of the release-1 and release-2 reports |

The run cache is keyed by the SHA-256 of the whole deck text, whose header holds the hashes of the ngspice binary and of every model file the deck reads, so a kit or simulator change re-runs the decks. Delete `build/runs/` to start cold.

Each deck loads the model section of its corner (at the typical corner `tt` of `sky130.lib.spice` and `mos_tt` of `cornerMOSlv.lib`) as its own lines, with the files it includes written as absolute paths, in place of the `.lib` card that names it. ngspice reads every file that any section of a `.lib` file includes, whichever section is selected, so on sky130A a deck that loads the models and the cell netlist and solves the operating point of one buffer took 6.2 CPU-s through the card and 0.6 s through the section (run of 2026-12-21). Both load the same models. Two timing decks and two characterization decks of the CI run gave every measure equal to the last digit through both, and `tests/test_devices.py` holds an operating point of each kit's inverter equal through both.
