Made by `make study` on 2026-12-22 at commit e44c83844157; generator `whirl/release2.py`.

# WHIRL release 2: how much wire model each length class needs

The whole timing study on sky130A at tt, ss, ff; ihp-sg13g2 at typ, slow, fast: both cases (narrow, wide), both drivers, both resistivities (1 and 13.5 ohm cm) and the three length classes, every plan variant at the training lengths and the named model with the (3,2) ladder at the unseen lengths, each against the dense reference at the same transistor corner. The wires are the typical ones at every corner. A ratio is |model - reference| / max(5% of the reference, 2 ps), worst over driver delay, wire delay, load slew and clock-to-Q, both edges and both input transitions (30 and 150 ps); a model passes at 1 or less. The figures of every bench are in `build/report/release2/figures.csv`, the histograms beside it. The method is in `doc/timing_study.rst`.

## Drivers

Each named model below is the answer for these drivers. The drive is the least-squares slope of the 50% delay against load over every load of our committed Liberty's table, at its first input transition at or above 30 ps; it reads an effective resistance, not the transistors' own.

| kit | cell | output edge | table transition (ps) | delay slope (ohm) |
|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__buf_8 | rise | 50 | 923 |
| sky130A | sky130_fd_sc_hd__buf_8 | fall | 50 | 411 |
| sky130A | sky130_fd_sc_hd__clkinv_4 | rise | 50 | 1228 |
| sky130A | sky130_fd_sc_hd__clkinv_4 | fall | 50 | 1286 |
| ihp-sg13g2 | sg13g2_buf_8 | rise | 50 | 346 |
| ihp-sg13g2 | sg13g2_buf_8 | fall | 50 | 277 |
| ihp-sg13g2 | sg13g2_inv_4 | rise | 50 | 690 |
| ihp-sg13g2 | sg13g2_inv_4 | fall | 50 | 549 |

## Named model per group

Named: the plan variant of fewest elements (element count in brackets) that passes every training length at the typical, slow and fast corners; a tie goes to the earlier one in the plan. Worst training: that model's worst ratio over the training lengths and the corners. Typical, slow and fast unseen: its worst ratio over the unseen lengths at that corner. (3,2) unseen: the finest planned ladder on the unseen lengths, worst over the corners. Reference: the reference's largest element count over the class at the typical corner. Extractor pi: the pi of the signal's own resistance and C_0, worst over every length of the class and the corners (a reported figure, never named). Where no variant passes at every corner, the row gives the variant whose worst ratio over the corners is least. A named model that misses an unseen length at the slow or fast corner is left out of the group's answer, which is then none, and stands on the printed list; its ratios stay in the row.

| kit | case | driver | ohm cm | class | named (elements) | worst training | typical unseen | slow unseen | fast unseen | (3,2) unseen | reference elements | extractor pi |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | narrow | buf_8 | 1 | short | elmore_pi (3) | 0.124 | 0.066 | 0.036 | 0.121 | 0.004 | 1050 | 0.572 |
| sky130A | narrow | buf_8 | 13.5 | short | elmore_pi (3) | 0.193 | 0.133 | 0.086 | 0.199 | 0.004 | 1050 | 0.567 |
| sky130A | narrow | buf_8 | 1 | medium | elmore_pi (3) | 0.290 | 0.224 | 0.157 | 0.268 | 0.011 | 2650 | 4.116 |
| sky130A | narrow | buf_8 | 13.5 | medium | elmore_pi (3) | 0.353 | 0.272 | 0.189 | 0.332 | 0.007 | 2650 | 4.119 |
| sky130A | narrow | buf_8 | 1 | long | rc_2 (5) | 0.317 | 0.189 | 0.136 | 0.281 | 0.008 | 6570 | 6.633 |
| sky130A | narrow | buf_8 | 13.5 | long | rc_2 (5) | 0.306 | 0.193 | 0.133 | 0.272 | 0.004 | 6490 | 6.635 |
| sky130A | narrow | inv_4 | 1 | short | elmore_pi (3) | 0.062 | 0.045 | 0.030 | 0.059 | 0.033 | 1050 | 0.579 |
| sky130A | narrow | inv_4 | 13.5 | short | elmore_pi (3) | 0.189 | 0.123 | 0.085 | 0.165 | 0.035 | 1050 | 0.580 |
| sky130A | narrow | inv_4 | 1 | medium | elmore_pi (3) | 0.174 | 0.119 | 0.080 | 0.165 | 0.034 | 2650 | 4.151 |
| sky130A | narrow | inv_4 | 13.5 | medium | elmore_pi (3) | 0.204 | 0.140 | 0.095 | 0.197 | 0.028 | 2650 | 4.153 |
| sky130A | narrow | inv_4 | 1 | long | elmore_pi (3) | 0.462 | 0.288 | 0.195 | 0.412 | 0.008 | 6570 | 6.654 |
| sky130A | narrow | inv_4 | 13.5 | long | elmore_pi (3) | 0.475 | 0.298 | 0.202 | 0.427 | 0.016 | 6490 | 6.654 |
| sky130A | wide | buf_8 | 1 | short | elmore_pi (3) | 0.122 | 0.059 | 0.039 | 0.124 | 0.006 | 1050 | 0.283 |
| sky130A | wide | buf_8 | 13.5 | short | elmore_pi (3) | 0.879 | 0.678 | 0.491 | 0.798 | 0.017 | 970 | 0.886 |
| sky130A | wide | buf_8 | 1 | medium | elmore_pi (3) | 0.252 | 0.174 | 0.111 | 0.268 | 0.018 | 2650 | 2.072 |
| sky130A | wide | buf_8 | 13.5 | medium | elmore_pi (3) | 0.592 | 0.473 | 0.330 | 0.567 | 0.018 | 2490 | 2.082 |
| sky130A | wide | buf_8 | 1 | long | elmore_pi (3) | 0.444 | 0.360 | 0.279 | 0.366 | 0.008 | 6490 | 9.925 |
| sky130A | wide | buf_8 | 13.5 | long | elmore_pi (3) | 0.573 | 0.417 | 0.280 | 0.553 | 0.005 | 6170 | 9.933 |
| sky130A | wide | inv_4 | 1 | short | elmore_pi (3) | 0.094 | 0.060 | 0.061 | 0.085 | 0.049 | 1050 | 0.294 |
| sky130A | wide | inv_4 | 13.5 | short | ladder_21_1 (14) | 0.430 | 0.321 | 0.243 | 0.402 | 0.124 | 970 | 1.269 |
| sky130A | wide | inv_4 | 1 | medium | elmore_pi (3) | 0.118 | 0.099 | 0.063 | 0.108 | 0.059 | 2650 | 2.131 |
| sky130A | wide | inv_4 | 13.5 | medium | elmore_pi (3) | 0.470 | 0.270 | 0.187 | 0.383 | 0.069 | 2490 | 2.132 |
| sky130A | wide | inv_4 | 1 | long | elmore_pi (3) | 0.254 | 0.238 | 0.161 | 0.276 | 0.022 | 6490 | 9.971 |
| sky130A | wide | inv_4 | 13.5 | long | elmore_pi (3) | 0.249 | 0.217 | 0.147 | 0.257 | 0.031 | 6170 | 9.975 |
| ihp-sg13g2 | narrow | buf_8 | 1 | short | elmore_pi (3) | 0.227 | 0.104 | 0.060 | 0.210 | 0.004 | 1770 | 0.257 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | short | elmore_pi (3) | 0.231 | 0.103 | 0.060 | 0.218 | 0.004 | 1770 | 0.257 |
| ihp-sg13g2 | narrow | buf_8 | 1 | medium | none; rc_2 (5) misses an unseen length | 0.986 | 0.253 | 0.175 | 1.003 | 0.006 | 4762 | 2.276 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | medium | none; rc_2 (5) misses an unseen length | 0.991 | 0.254 | 0.174 | 1.006 | 0.006 | 4674 | 2.266 |
| ihp-sg13g2 | narrow | buf_8 | 1 | long | elmore_pi (3) | 0.949 | 0.550 | 0.325 | 0.923 | 0.006 | 11714 | 6.552 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | long | elmore_pi (3) | 0.952 | 0.548 | 0.324 | 0.913 | 0.006 | 11714 | 6.552 |
| ihp-sg13g2 | narrow | inv_4 | 1 | short | elmore_pi (3) | 0.101 | 0.061 | 0.032 | 0.096 | 0.008 | 1770 | 0.277 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | short | elmore_pi (3) | 0.104 | 0.062 | 0.032 | 0.096 | 0.008 | 1770 | 0.278 |
| ihp-sg13g2 | narrow | inv_4 | 1 | medium | elmore_pi (3) | 0.272 | 0.153 | 0.091 | 0.256 | 0.003 | 4762 | 2.066 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | medium | elmore_pi (3) | 0.271 | 0.153 | 0.090 | 0.255 | 0.003 | 4674 | 2.067 |
| ihp-sg13g2 | narrow | inv_4 | 1 | long | elmore_pi (3) | 0.518 | 0.272 | 0.162 | 0.453 | 0.001 | 11714 | 6.609 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | long | elmore_pi (3) | 0.515 | 0.271 | 0.161 | 0.451 | 0.001 | 11714 | 6.610 |
| ihp-sg13g2 | wide | buf_8 | 1 | short | elmore_pi (3) | 0.410 | 0.101 | 0.065 | 0.365 | 0.005 | 1682 | 0.312 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | short | elmore_pi (3) | 0.505 | 0.288 | 0.200 | 0.482 | 0.004 | 1682 | 0.493 |
| ihp-sg13g2 | wide | buf_8 | 1 | medium | ladder_21_4 (44) | 0.665 | 0.103 | 0.043 | 0.655 | 0.053 | 4410 | 3.412 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | medium | ladder_21_4 (44) | 0.412 | 0.137 | 0.059 | 0.358 | 0.050 | 4322 | 2.973 |
| ihp-sg13g2 | wide | buf_8 | 1 | long | ladder_32_rule (1852) | 0.096 | 0.051 | 0.013 | 0.077 | 0.077 | 10834 | 9.570 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | long | ladder_32_rule (1837) | 0.076 | 0.039 | 0.010 | 0.065 | 0.065 | 10746 | 8.470 |
| ihp-sg13g2 | wide | inv_4 | 1 | short | elmore_pi (3) | 0.299 | 0.170 | 0.048 | 0.282 | 0.023 | 1682 | 0.180 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | short | elmore_pi (3) | 0.494 | 0.408 | 0.271 | 0.477 | 0.034 | 1682 | 0.490 |
| ihp-sg13g2 | wide | inv_4 | 1 | medium | ladder_21_4 (44) | 0.218 | 0.088 | 0.019 | 0.227 | 0.044 | 4410 | 0.906 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | medium | moment_matched_pi (3) | 0.852 | 0.217 | 0.232 | 0.832 | 0.047 | 4322 | 0.773 |
| ihp-sg13g2 | wide | inv_4 | 1 | long | ladder_21_4 (44) | 0.224 | 0.081 | 0.010 | 0.263 | 0.040 | 10834 | 4.964 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | long | ladder_21_4 (44) | 0.435 | 0.140 | 0.020 | 0.420 | 0.027 | 10746 | 4.956 |

## Families

At the typical corner, over the nine training lengths of the three classes (0.5 to 10 mm), where every variant ran: the shortest length at which any member of the family misses, its finest member (the one of most elements) and the shortest length at which that member passes.

| kit | case | driver | ohm cm | family | first miss of a member (mm) | finest member | finest first passes (mm) |
|---|---|---|---|---|---|---|---|
| sky130A | narrow | buf_8 | 1 | pi | 3 | moment_matched_pi | 0.5 |
| sky130A | narrow | buf_8 | 1 | rc_ladder | none | rc_16 | 0.5 |
| sky130A | narrow | buf_8 | 1 | section_sweep | none | ladder_21_rule | 0.5 |
| sky130A | narrow | buf_8 | 1 | order_sweep | none | ladder_32_rule | 0.5 |
| sky130A | narrow | buf_8 | 1 | simplification | none | first_order_y_rule | 0.5 |
| sky130A | narrow | buf_8 | 13.5 | pi | 3 | moment_matched_pi | 0.5 |
| sky130A | narrow | buf_8 | 13.5 | rc_ladder | none | rc_16 | 0.5 |
| sky130A | narrow | buf_8 | 13.5 | section_sweep | none | ladder_21_rule | 0.5 |
| sky130A | narrow | buf_8 | 13.5 | order_sweep | none | ladder_32_rule | 0.5 |
| sky130A | narrow | buf_8 | 13.5 | simplification | none | first_order_y_rule | 0.5 |
| sky130A | narrow | inv_4 | 1 | pi | 3 | moment_matched_pi | 0.5 |
| sky130A | narrow | inv_4 | 1 | rc_ladder | none | rc_16 | 0.5 |
| sky130A | narrow | inv_4 | 1 | section_sweep | none | ladder_21_rule | 0.5 |
| sky130A | narrow | inv_4 | 1 | order_sweep | none | ladder_32_rule | 0.5 |
| sky130A | narrow | inv_4 | 1 | simplification | none | first_order_y_rule | 0.5 |
| sky130A | narrow | inv_4 | 13.5 | pi | 3 | moment_matched_pi | 0.5 |
| sky130A | narrow | inv_4 | 13.5 | rc_ladder | none | rc_16 | 0.5 |
| sky130A | narrow | inv_4 | 13.5 | section_sweep | none | ladder_21_rule | 0.5 |
| sky130A | narrow | inv_4 | 13.5 | order_sweep | none | ladder_32_rule | 0.5 |
| sky130A | narrow | inv_4 | 13.5 | simplification | none | first_order_y_rule | 0.5 |
| sky130A | wide | buf_8 | 1 | pi | 5 | moment_matched_pi | 0.5 |
| sky130A | wide | buf_8 | 1 | rc_ladder | none | rc_16 | 0.5 |
| sky130A | wide | buf_8 | 1 | section_sweep | none | ladder_21_rule | 0.5 |
| sky130A | wide | buf_8 | 1 | order_sweep | none | ladder_32_rule | 0.5 |
| sky130A | wide | buf_8 | 1 | simplification | none | first_order_y_rule | 0.5 |
| sky130A | wide | buf_8 | 13.5 | pi | 5 | moment_matched_pi | 0.5 |
| sky130A | wide | buf_8 | 13.5 | rc_ladder | none | rc_16 | 0.5 |
| sky130A | wide | buf_8 | 13.5 | section_sweep | none | ladder_21_rule | 0.5 |
| sky130A | wide | buf_8 | 13.5 | order_sweep | none | ladder_32_rule | 0.5 |
| sky130A | wide | buf_8 | 13.5 | simplification | none | first_order_y_rule | 0.5 |
| sky130A | wide | inv_4 | 1 | pi | 5 | moment_matched_pi | 0.5 |
| sky130A | wide | inv_4 | 1 | rc_ladder | none | rc_16 | 0.5 |
| sky130A | wide | inv_4 | 1 | section_sweep | none | ladder_21_rule | 0.5 |
| sky130A | wide | inv_4 | 1 | order_sweep | none | ladder_32_rule | 0.5 |
| sky130A | wide | inv_4 | 1 | simplification | none | first_order_y_rule | 0.5 |
| sky130A | wide | inv_4 | 13.5 | pi | 5 | moment_matched_pi | 0.5 |
| sky130A | wide | inv_4 | 13.5 | rc_ladder | none | rc_16 | 0.5 |
| sky130A | wide | inv_4 | 13.5 | section_sweep | none | ladder_21_rule | 0.5 |
| sky130A | wide | inv_4 | 13.5 | order_sweep | none | ladder_32_rule | 0.5 |
| sky130A | wide | inv_4 | 13.5 | simplification | none | first_order_y_rule | 0.5 |
| ihp-sg13g2 | narrow | buf_8 | 1 | pi | 4 | moment_matched_pi | 0.5 |
| ihp-sg13g2 | narrow | buf_8 | 1 | rc_ladder | none | rc_16 | 0.5 |
| ihp-sg13g2 | narrow | buf_8 | 1 | section_sweep | none | ladder_21_rule | 0.5 |
| ihp-sg13g2 | narrow | buf_8 | 1 | order_sweep | none | ladder_32_rule | 0.5 |
| ihp-sg13g2 | narrow | buf_8 | 1 | simplification | none | first_order_y_rule | 0.5 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | pi | 4 | moment_matched_pi | 0.5 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | rc_ladder | none | rc_16 | 0.5 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | section_sweep | none | ladder_21_rule | 0.5 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | order_sweep | none | ladder_32_rule | 0.5 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | simplification | none | first_order_y_rule | 0.5 |
| ihp-sg13g2 | narrow | inv_4 | 1 | pi | 4 | moment_matched_pi | 0.5 |
| ihp-sg13g2 | narrow | inv_4 | 1 | rc_ladder | none | rc_16 | 0.5 |
| ihp-sg13g2 | narrow | inv_4 | 1 | section_sweep | none | ladder_21_rule | 0.5 |
| ihp-sg13g2 | narrow | inv_4 | 1 | order_sweep | none | ladder_32_rule | 0.5 |
| ihp-sg13g2 | narrow | inv_4 | 1 | simplification | none | first_order_y_rule | 0.5 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | pi | 4 | moment_matched_pi | 0.5 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | rc_ladder | none | rc_16 | 0.5 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | section_sweep | none | ladder_21_rule | 0.5 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | order_sweep | none | ladder_32_rule | 0.5 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | simplification | none | first_order_y_rule | 0.5 |
| ihp-sg13g2 | wide | buf_8 | 1 | pi | 3 | moment_matched_pi | 0.5 |
| ihp-sg13g2 | wide | buf_8 | 1 | rc_ladder | 3 | rc_16 | 0.5 |
| ihp-sg13g2 | wide | buf_8 | 1 | section_sweep | 3 | ladder_21_rule | 0.5 |
| ihp-sg13g2 | wide | buf_8 | 1 | order_sweep | 2 | ladder_32_rule | 0.5 |
| ihp-sg13g2 | wide | buf_8 | 1 | simplification | 7 | first_order_y_rule | 0.5 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | pi | 4 | moment_matched_pi | 0.5 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | rc_ladder | 4 | rc_16 | 0.5 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | section_sweep | 4 | ladder_21_rule | 0.5 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | order_sweep | 2 | ladder_32_rule | 0.5 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | simplification | 4 | first_order_y_rule | 0.5 |
| ihp-sg13g2 | wide | inv_4 | 1 | pi | 10 | moment_matched_pi | 0.5 |
| ihp-sg13g2 | wide | inv_4 | 1 | rc_ladder | none | rc_16 | 0.5 |
| ihp-sg13g2 | wide | inv_4 | 1 | section_sweep | 4 | ladder_21_rule | 0.5 |
| ihp-sg13g2 | wide | inv_4 | 1 | order_sweep | 2 | ladder_32_rule | 0.5 |
| ihp-sg13g2 | wide | inv_4 | 1 | simplification | none | first_order_y_rule | 0.5 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | pi | 10 | moment_matched_pi | 0.5 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | rc_ladder | none | rc_16 | 0.5 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | section_sweep | none | ladder_21_rule | 0.5 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | order_sweep | 2 | ladder_32_rule | 0.5 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | simplification | none | first_order_y_rule | 0.5 |

## The extractor's pi

The pi that an RC extractor writes for the route holds the signal's own resistance, without the shields in series, which carry the return current. Worst ratio over every length of each group at the typical corner, the length and figure where it falls, beside the Elmore pi of the loop resistance (R_dc) over the training lengths.

| kit | case | driver | ohm cm | class | extractor pi worst | at (mm) | figure | Elmore pi worst |
|---|---|---|---|---|---|---|---|---|
| sky130A | narrow | buf_8 | 1 | short | 0.563 | 1.5 | wire_delay_fall_30 | 0.065 |
| sky130A | narrow | buf_8 | 13.5 | short | 0.560 | 1.5 | wire_delay_fall_30 | 0.137 |
| sky130A | narrow | buf_8 | 1 | medium | 4.085 | 4 | wire_delay_rise_30 | 0.242 |
| sky130A | narrow | buf_8 | 13.5 | medium | 4.090 | 4 | wire_delay_rise_30 | 0.289 |
| sky130A | narrow | buf_8 | 1 | long | 6.619 | 10 | wire_delay_rise_30 | 0.909 |
| sky130A | narrow | buf_8 | 13.5 | long | 6.621 | 10 | wire_delay_rise_30 | 0.938 |
| sky130A | narrow | inv_4 | 1 | short | 0.578 | 1.5 | wire_delay_fall_30 | 0.048 |
| sky130A | narrow | inv_4 | 13.5 | short | 0.575 | 1.5 | wire_delay_fall_30 | 0.145 |
| sky130A | narrow | inv_4 | 1 | medium | 4.141 | 4 | wire_delay_fall_150 | 0.125 |
| sky130A | narrow | inv_4 | 13.5 | medium | 4.143 | 4 | wire_delay_fall_150 | 0.146 |
| sky130A | narrow | inv_4 | 1 | long | 6.648 | 10 | wire_delay_fall_30 | 0.322 |
| sky130A | narrow | inv_4 | 13.5 | long | 6.648 | 10 | wire_delay_fall_30 | 0.331 |
| sky130A | wide | buf_8 | 1 | short | 0.275 | 1.5 | wire_delay_fall_150 | 0.060 |
| sky130A | wide | buf_8 | 13.5 | short | 0.751 | 0.5 | driver_delay_rise_30 | 0.746 |
| sky130A | wide | buf_8 | 1 | medium | 2.023 | 4 | wire_delay_rise_150 | 0.177 |
| sky130A | wide | buf_8 | 13.5 | medium | 2.045 | 4 | wire_delay_rise_150 | 0.503 |
| sky130A | wide | buf_8 | 1 | long | 9.887 | 10 | wire_delay_rise_30 | 0.356 |
| sky130A | wide | buf_8 | 13.5 | long | 9.900 | 10 | wire_delay_rise_30 | 0.435 |
| sky130A | wide | inv_4 | 1 | short | 0.284 | 1.5 | wire_delay_fall_150 | 0.067 |
| sky130A | wide | inv_4 | 13.5 | short | 1.006 | 0.5 | driver_delay_fall_30 | 0.999 |
| sky130A | wide | inv_4 | 1 | medium | 2.106 | 4 | wire_delay_fall_30 | 0.101 |
| sky130A | wide | inv_4 | 13.5 | medium | 2.127 | 4 | wire_delay_fall_30 | 0.319 |
| sky130A | wide | inv_4 | 1 | long | 9.957 | 10 | wire_delay_fall_30 | 0.223 |
| sky130A | wide | inv_4 | 13.5 | long | 9.961 | 10 | wire_delay_fall_150 | 0.202 |
| ihp-sg13g2 | narrow | buf_8 | 1 | short | 0.233 | 1.5 | wire_delay_fall_30 | 0.118 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | short | 0.233 | 1.5 | wire_delay_fall_30 | 0.117 |
| ihp-sg13g2 | narrow | buf_8 | 1 | medium | 1.926 | 4 | wire_delay_fall_150 | 0.283 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | medium | 1.924 | 4 | wire_delay_fall_150 | 0.282 |
| ihp-sg13g2 | narrow | buf_8 | 1 | long | 6.458 | 10 | wire_delay_fall_150 | 0.628 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | long | 6.459 | 10 | wire_delay_fall_150 | 0.625 |
| ihp-sg13g2 | narrow | inv_4 | 1 | short | 0.253 | 1.5 | wire_delay_fall_150 | 0.063 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | short | 0.254 | 1.5 | wire_delay_fall_150 | 0.063 |
| ihp-sg13g2 | narrow | inv_4 | 1 | medium | 2.016 | 4 | wire_delay_fall_150 | 0.163 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | medium | 2.017 | 4 | wire_delay_fall_150 | 0.162 |
| ihp-sg13g2 | narrow | inv_4 | 1 | long | 6.564 | 10 | wire_delay_fall_150 | 0.312 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | long | 6.564 | 10 | wire_delay_fall_150 | 0.311 |
| ihp-sg13g2 | wide | buf_8 | 1 | short | 0.093 | 1.5 | load_slew_fall_150 | 0.104 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | short | 0.298 | 0.5 | load_slew_fall_30 | 0.301 |
| ihp-sg13g2 | wide | buf_8 | 1 | medium | 0.910 | 4 | wire_delay_rise_30 | 1.742 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | medium | 1.175 | 4 | wire_delay_fall_30 | 1.772 |
| ihp-sg13g2 | wide | buf_8 | 1 | long | 4.761 | 10 | wire_delay_rise_30 | 4.079 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | long | 4.206 | 10 | wire_delay_rise_30 | 3.229 |
| ihp-sg13g2 | wide | inv_4 | 1 | short | 0.126 | 1.5 | wire_delay_rise_30 | 0.173 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | short | 0.416 | 0.5 | driver_delay_rise_30 | 0.412 |
| ihp-sg13g2 | wide | inv_4 | 1 | medium | 0.906 | 4 | wire_delay_rise_30 | 0.736 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | medium | 0.773 | 4 | wire_delay_fall_150 | 0.459 |
| ihp-sg13g2 | wide | inv_4 | 1 | long | 4.878 | 10 | wire_delay_fall_150 | 0.852 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | long | 4.810 | 10 | wire_delay_fall_150 | 0.677 |

## Where inductance can matter

The window of "Figures of merit to characterize the importance of on-chip inductance" (Ismail, Friedman and Neves): tr / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C), here with R_dc, L_0 and C_0 per unit length and tr the fastest driver-output transition of the Elmore pi's bench at each length at the typical corner, at the Liberty header's slew thresholds (20 to 80%). A training length counts as inside where it lies in the window of its own tr. Beside it, the training lengths at which no RC-only model (both pi models, the RC ladders and rc_rule) passes at either resistivity. Agreement counts the training lengths where both say the same.

| kit | case | driver | upper bound (mm) | lengths inside (mm) | no RC-only model passes (mm) | agree |
|---|---|---|---|---|---|---|
| sky130A | narrow | buf_8 | 4.4 | none | none | 9 of 9 |
| sky130A | narrow | inv_4 | 4.4 | none | none | 9 of 9 |
| sky130A | wide | buf_8 | 13.4 | none | none | 9 of 9 |
| sky130A | wide | inv_4 | 13.4 | none | none | 9 of 9 |
| ihp-sg13g2 | narrow | buf_8 | 9.94 | none | none | 9 of 9 |
| ihp-sg13g2 | narrow | inv_4 | 9.94 | none | none | 9 of 9 |
| ihp-sg13g2 | wide | buf_8 | 37 | none | 4, 5, 7, 10 | 5 of 9 |
| ihp-sg13g2 | wide | inv_4 | 37 | none | none | 9 of 9 |

## Error ratio histograms

Counts of each plan variant's worst ratio at every length it ran, over every group and corner. A variant without silicon counts once for each resistivity, against that resistivity's reference.

By kit:

| kit | 0 to 0.1 | 0.1 to 0.25 | 0.25 to 0.5 | 0.5 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 and more, failed runs too |
|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | 2179 | 831 | 563 | 373 | 208 | 179 | 41 | 6 |
| sky130A | 2760 | 959 | 394 | 171 | 36 | 72 | 0 | 0 |

By corner:

| corner | 0 to 0.1 | 0.1 to 0.25 | 0.25 to 0.5 | 0.5 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 and more, failed runs too |
|---|---|---|---|---|---|---|---|---|
| fast | 1298 | 584 | 450 | 280 | 139 | 130 | 37 | 6 |
| slow | 2033 | 563 | 186 | 77 | 29 | 36 | 0 | 0 |
| typical | 1608 | 643 | 321 | 187 | 76 | 85 | 4 | 0 |

By order:

| order | 0 to 0.1 | 0.1 to 0.25 | 0.25 to 0.5 | 0.5 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 and more, failed runs too |
|---|---|---|---|---|---|---|---|---|
| (0,0) RC | 687 | 775 | 378 | 207 | 57 | 65 | 15 | 0 |
| (0,0) RLC | 215 | 68 | 47 | 39 | 19 | 26 | 15 | 3 |
| (1,1) | 308 | 58 | 33 | 13 | 13 | 7 | 0 | 0 |
| (2,1) | 2784 | 590 | 286 | 146 | 72 | 38 | 5 | 3 |
| (3,2) | 718 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| pi | 227 | 297 | 213 | 139 | 83 | 115 | 6 | 0 |

By resistivity:

| resistivity | 0 to 0.1 | 0.1 to 0.25 | 0.25 to 0.5 | 0.5 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 and more, failed runs too |
|---|---|---|---|---|---|---|---|---|
| 1 ohm cm | 2899 | 707 | 305 | 196 | 120 | 131 | 25 | 3 |
| 13.5 ohm cm | 2040 | 1083 | 652 | 348 | 124 | 120 | 16 | 3 |

Images: `ratio_by_kit.png`, `ratio_by_corner.png`, `ratio_by_order.png`, `ratio_by_resistivity.png` in `build/report/release2/`.

## SPEF and delay calculator per group

Each pi (Elmore, moment-matched and the extractor's) and each RC ladder (rc_2 to rc_16 and rc_rule) is written as SPEF at every length of every group, a ladder as one detailed net with a capacitance on every node and a resistance on every section, and timed by OpenSTA on our committed Liberty under dmp_ceff_elmore, dmp_ceff_two_pole, arnoldi, one calculator a process. The figures are read from report_checks alone. A pair of SPEF and calculator passes a length where the arrival and the slew at the CLK pin lie within the study's pass mark of the driver on the reference line, on both edges and both input transitions. Named: the passing pair of fewest SPEF elements on every training length, then the cheaper calculator, then the plan's order; worst training and unseen are its ratios. Transistor-level is the study's own named model. The arrival holds the driver's delay too, so its 5% is looser on the wire than the study's own mark, and the next column gives the named pair's wire delay against the reference's (the study's ratio on that figure alone), worst over every length of the class. The last column reads what a flow gets by default, the extractor's pi under dmp_ceff_elmore, worst over every length of the class. prima is not run, because on an NLDM library it falls back to dmp_ceff_elmore, and tests/test_sta_study.py shows the same report at one point. OpenSTA takes no inductance, so where the study names an RLC ladder the best RC SPEF is all a flow can carry.

| kit | case | driver | ohm cm | class | transistor-level | SPEF (elements) | calculator | worst training | worst unseen | wire against the reference | extractor pi, default |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | narrow | buf_8 | 1 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.483 | 0.414 | 0.041 | 0.483 |
| sky130A | narrow | buf_8 | 13.5 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.448 | 0.432 | 0.039 | 0.408 |
| sky130A | narrow | buf_8 | 1 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.419 | 0.408 | 0.168 | 0.351 |
| sky130A | narrow | buf_8 | 13.5 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.432 | 0.422 | 0.174 | 0.364 |
| sky130A | narrow | buf_8 | 1 | long | rc_2 | elmore_pi (3) | dmp_ceff_elmore | 0.612 | 0.563 | 1.300 | 0.712 |
| sky130A | narrow | buf_8 | 13.5 | long | rc_2 | elmore_pi (3) | dmp_ceff_elmore | 0.598 | 0.571 | 1.305 | 0.718 |
| sky130A | narrow | inv_4 | 1 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.436 | 0.535 | 0.045 | 0.521 |
| sky130A | narrow | inv_4 | 13.5 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.432 | 0.538 | 0.043 | 0.524 |
| sky130A | narrow | inv_4 | 1 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.330 | 0.284 | 0.066 | 0.267 |
| sky130A | narrow | inv_4 | 13.5 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.341 | 0.275 | 0.070 | 0.277 |
| sky130A | narrow | inv_4 | 1 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.440 | 0.427 | 0.398 | 0.620 |
| sky130A | narrow | inv_4 | 13.5 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.445 | 0.434 | 0.401 | 0.625 |
| sky130A | wide | buf_8 | 1 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.480 | 0.403 | 0.057 | 0.480 |
| sky130A | wide | buf_8 | 13.5 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.752 | 0.650 | 0.050 | 0.733 |
| sky130A | wide | buf_8 | 1 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.296 | 0.309 | 0.173 | 0.245 |
| sky130A | wide | buf_8 | 13.5 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.546 | 0.507 | 0.188 | 0.483 |
| sky130A | wide | buf_8 | 1 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.371 | 0.363 | 0.169 | 0.295 |
| sky130A | wide | buf_8 | 13.5 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.448 | 0.437 | 0.175 | 0.332 |
| sky130A | wide | inv_4 | 1 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.397 | 0.526 | 0.063 | 0.526 |
| sky130A | wide | inv_4 | 13.5 | short | ladder_21_1 | none; best moment_matched_pi | dmp_ceff_elmore | 1.013 | - | 0.116 | 1.013 |
| sky130A | wide | inv_4 | 1 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.313 | 0.312 | 0.093 | 0.291 |
| sky130A | wide | inv_4 | 13.5 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.349 | 0.294 | 0.102 | 0.311 |
| sky130A | wide | inv_4 | 1 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.314 | 0.312 | 0.132 | 0.286 |
| sky130A | wide | inv_4 | 13.5 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.282 | 0.282 | 0.119 | 0.259 |
| ihp-sg13g2 | narrow | buf_8 | 1 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.482 | 0.394 | 0.109 | 0.482 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.467 | 0.377 | 0.109 | 0.467 |
| ihp-sg13g2 | narrow | buf_8 | 1 | medium | rc_2 | elmore_pi (3) | dmp_ceff_elmore | 0.544 | 0.540 | 0.235 | 0.479 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | medium | rc_2 | elmore_pi (3) | dmp_ceff_elmore | 0.550 | 0.547 | 0.234 | 0.485 |
| ihp-sg13g2 | narrow | buf_8 | 1 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.594 | 0.602 | 0.285 | 0.775 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.597 | 0.607 | 0.281 | 0.778 |
| ihp-sg13g2 | narrow | inv_4 | 1 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.716 | 0.741 | 0.088 | 0.741 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.721 | 0.743 | 0.087 | 0.743 |
| ihp-sg13g2 | narrow | inv_4 | 1 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.269 | 0.258 | 0.132 | 0.275 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.275 | 0.262 | 0.131 | 0.280 |
| ihp-sg13g2 | narrow | inv_4 | 1 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.499 | 0.469 | 0.132 | 0.432 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.500 | 0.471 | 0.133 | 0.433 |
| ihp-sg13g2 | wide | buf_8 | 1 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.488 | 0.463 | 0.114 | 0.488 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.379 | 0.344 | 0.112 | 0.379 |
| ihp-sg13g2 | wide | buf_8 | 1 | medium | ladder_21_4 | elmore_pi (3) | dmp_ceff_elmore | 0.360 | 0.321 | 1.780 | 0.360 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | medium | ladder_21_4 | elmore_pi (3) | dmp_ceff_elmore | 0.409 | 0.391 | 1.809 | 0.409 |
| ihp-sg13g2 | wide | buf_8 | 1 | long | ladder_32_rule | elmore_pi (3) | dmp_ceff_elmore | 0.680 | 0.704 | 3.981 | 0.648 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | long | ladder_32_rule | elmore_pi (3) | dmp_ceff_elmore | 0.600 | 0.640 | 3.131 | 0.584 |
| ihp-sg13g2 | wide | inv_4 | 1 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.674 | 0.761 | 0.185 | 0.761 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.709 | 0.822 | 0.241 | 0.822 |
| ihp-sg13g2 | wide | inv_4 | 1 | medium | ladder_21_4 | elmore_pi (3) | dmp_ceff_elmore | 0.311 | 0.308 | 0.725 | 0.316 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | medium | moment_matched_pi | elmore_pi (3) | dmp_ceff_elmore | 0.357 | 0.356 | 0.448 | 0.361 |
| ihp-sg13g2 | wide | inv_4 | 1 | long | ladder_21_4 | elmore_pi (3) | dmp_ceff_elmore | 0.346 | 0.351 | 0.825 | 0.330 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | long | ladder_21_4 | elmore_pi (3) | dmp_ceff_elmore | 0.322 | 0.308 | 0.717 | 0.332 |

## Where a calculator stops tracking its own model

Each calculator's worst ratio of OpenSTA's wire delay against the same model's own ngspice run (|OpenSTA - ngspice| / max(5% of ngspice, 2 ps)), over every SPEF, driver, length of the class, edge and input transition, with where it fell. The wire delay runs from the driver pin to the CLK pin at the Liberty's 50% thresholds.

| kit | case | class | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi |
|---|---|---|---|---|---|
| ihp-sg13g2 | narrow | short | 0.046 (rc_2 inv_4 1.4 mm fall 150 ps) | 0.046 (rc_2 inv_4 1.4 mm fall 150 ps) | 0.070 (extractor_pi inv_4 0.5 mm rise 150 ps) |
| ihp-sg13g2 | narrow | medium | 0.107 (elmore_pi buf_8 3.8 mm fall 30 ps) | 0.069 (elmore_pi buf_8 3.8 mm rise 30 ps) | 0.167 (elmore_pi buf_8 4 mm fall 150 ps) |
| ihp-sg13g2 | narrow | long | 0.665 (elmore_pi buf_8 10 mm fall 150 ps) | 0.376 (elmore_pi buf_8 10 mm rise 150 ps) | 1.216 (elmore_pi buf_8 10 mm fall 30 ps) |
| ihp-sg13g2 | wide | short | 0.047 (extractor_pi buf_8 1 mm fall 30 ps) | 0.047 (extractor_pi buf_8 1 mm fall 30 ps) | 0.053 (extractor_pi inv_4 1 mm rise 150 ps) |
| ihp-sg13g2 | wide | medium | 0.051 (rc_8 inv_4 3.8 mm rise 30 ps) | 0.050 (rc_16 buf_8 3.8 mm rise 30 ps) | 0.052 (rc_4 buf_8 3.8 mm fall 150 ps) |
| ihp-sg13g2 | wide | long | 0.132 (rc_4 buf_8 10 mm fall 150 ps) | 0.116 (elmore_pi buf_8 10 mm rise 150 ps) | 0.252 (elmore_pi buf_8 10 mm fall 30 ps) |
| sky130A | narrow | short | 0.053 (elmore_pi inv_4 1 mm rise 30 ps) | 0.053 (elmore_pi inv_4 1 mm rise 30 ps) | 0.068 (elmore_pi buf_8 1.5 mm fall 150 ps) |
| sky130A | narrow | medium | 0.356 (elmore_pi buf_8 4 mm fall 150 ps) | 0.165 (elmore_pi buf_8 4 mm rise 30 ps) | 0.744 (elmore_pi buf_8 4 mm fall 150 ps) |
| sky130A | narrow | long | 1.456 (elmore_pi buf_8 10 mm fall 150 ps) | 0.489 (rc_2 buf_8 10 mm fall 30 ps) | 2.468 (elmore_pi buf_8 10 mm fall 30 ps) |
| sky130A | wide | short | 0.044 (extractor_pi inv_4 1.5 mm fall 150 ps) | 0.044 (extractor_pi inv_4 1.5 mm fall 150 ps) | 0.071 (rc_16 inv_4 0.5 mm rise 30 ps) |
| sky130A | wide | medium | 0.069 (rc_2 buf_8 4 mm fall 150 ps) | 0.055 (rc_4 buf_8 3.8 mm rise 30 ps) | 0.099 (elmore_pi buf_8 3.8 mm fall 30 ps) |
| sky130A | wide | long | 0.421 (elmore_pi buf_8 10 mm fall 30 ps) | 0.163 (elmore_pi buf_8 10 mm rise 30 ps) | 1.019 (elmore_pi buf_8 10 mm fall 150 ps) |

## Cost

ngspice CPU-s per kit, corner and kind of bench, summed from the runs' own usage as the run cache holds it (a deck run in two parts counts both; a deck that ran again with its edges later counts its last run; variants of one network at a point share a deck, which counts once, under the earliest of them in the plan, and the rest count as benches of no CPU-s).

| kit | corner | kind | benches | CPU-s |
|---|---|---|---|---|
| ihp-sg13g2 | typ | extractor | 60 | 129 |
| ihp-sg13g2 | typ | order_sweep | 264 | 827 |
| ihp-sg13g2 | typ | peer | 72 | 552 |
| ihp-sg13g2 | typ | pi | 88 | 199 |
| ihp-sg13g2 | typ | rc_ladder | 146 | 336 |
| ihp-sg13g2 | typ | reference | 120 | 1061 |
| ihp-sg13g2 | typ | section_sweep | 442 | 1088 |
| ihp-sg13g2 | typ | simplification | 216 | 426 |
| ihp-sg13g2 | typ | twin | 24 | 1525 |
| ihp-sg13g2 | slow | extractor | 60 | 179 |
| ihp-sg13g2 | slow | order_sweep | 264 | 1133 |
| ihp-sg13g2 | slow | peer | 72 | 965 |
| ihp-sg13g2 | slow | pi | 88 | 271 |
| ihp-sg13g2 | slow | rc_ladder | 146 | 476 |
| ihp-sg13g2 | slow | reference | 120 | 1723 |
| ihp-sg13g2 | slow | section_sweep | 442 | 1547 |
| ihp-sg13g2 | slow | simplification | 216 | 597 |
| ihp-sg13g2 | slow | twin | 24 | 2648 |
| ihp-sg13g2 | fast | extractor | 60 | 150 |
| ihp-sg13g2 | fast | order_sweep | 264 | 872 |
| ihp-sg13g2 | fast | peer | 72 | 346 |
| ihp-sg13g2 | fast | pi | 88 | 226 |
| ihp-sg13g2 | fast | rc_ladder | 146 | 380 |
| ihp-sg13g2 | fast | reference | 120 | 1387 |
| ihp-sg13g2 | fast | section_sweep | 442 | 1250 |
| ihp-sg13g2 | fast | simplification | 216 | 489 |
| ihp-sg13g2 | fast | twin | 24 | 2158 |
| sky130A | tt | extractor | 60 | 53 |
| sky130A | tt | order_sweep | 264 | 422 |
| sky130A | tt | peer | 70 | 746 |
| sky130A | tt | pi | 94 | 84 |
| sky130A | tt | rc_ladder | 146 | 143 |
| sky130A | tt | reference | 120 | 414 |
| sky130A | tt | section_sweep | 434 | 464 |
| sky130A | tt | simplification | 216 | 177 |
| sky130A | tt | twin | 24 | 489 |
| sky130A | ss | extractor | 60 | 64 |
| sky130A | ss | order_sweep | 264 | 516 |
| sky130A | ss | peer | 66 | 1137 |
| sky130A | ss | pi | 94 | 110 |
| sky130A | ss | rc_ladder | 146 | 180 |
| sky130A | ss | reference | 120 | 581 |
| sky130A | ss | section_sweep | 434 | 588 |
| sky130A | ss | simplification | 216 | 237 |
| sky130A | ss | twin | 24 | 932 |
| sky130A | ff | extractor | 60 | 46 |
| sky130A | ff | order_sweep | 264 | 368 |
| sky130A | ff | peer | 70 | 538 |
| sky130A | ff | pi | 94 | 75 |
| sky130A | ff | rc_ladder | 146 | 124 |
| sky130A | ff | reference | 120 | 382 |
| sky130A | ff | section_sweep | 434 | 411 |
| sky130A | ff | simplification | 216 | 166 |
| sky130A | ff | twin | 24 | 685 |

The models that OpenSTA times ran at every length through the same cache. Their benches, those the study had not run, and the ngspice CPU-s of each, as the cache holds them:

| kit | benches | not in the study | CPU-s | CPU-s not in the study |
|---|---|---|---|---|
| sky130A | 480 | 144 | 423 | 104 |
| ihp-sg13g2 | 480 | 150 | 1027 | 277 |

OpenSTA ran 5760 processes, one a SPEF, calculator and input transition, in 50 s (170 CPU-s), and the whole stage with the models' runs took 52 s.


## Misses

On the printed list (`signoff/pending`):

- `whirl:sta_no_spef_sky130A_wide_inv_4_13.5_short` study result: no SPEF passes the training lengths under any calculator; the best is moment_matched_pi under dmp_ceff_elmore at 1.0135 (0.5 mm, arrival_fall_30), where the transistor-level study names ladder_21_1
- `whirl:study_left_out_ihp-sg13g2_narrow_buf_8_13.5_medium` miss: rc_2 reads 1.0056 on the unseen lengths at fast; it passes the training lengths at every corner, and is left out of the group's answer
- `whirl:study_left_out_ihp-sg13g2_narrow_buf_8_1_medium` miss: rc_2 reads 1.0031 on the unseen lengths at fast; it passes the training lengths at every corner, and is left out of the group's answer
- `whirl:study_peer_ihp-sg13g2_fast_wide_long` miss: peer ratio 2.4839 at inv_4 wide 7 mm: wire_delay_rise_30 (whole study)
- `whirl:study_peer_ihp-sg13g2_fast_wide_short` miss: peer ratio 1.3128 at inv_4 wide 1.5 mm: wire_delay_fall_30 (whole study)
- `whirl:study_peer_ihp-sg13g2_narrow_short` miss: peer ratio 1.1170 at inv_4 narrow 0.5 mm: wire_delay_rise_30 (whole study)
- `whirl:study_peer_ihp-sg13g2_slow_narrow_short` miss: peer ratio 1.2008 at inv_4 narrow 0.5 mm: wire_delay_fall_30 (whole study)
- `whirl:study_peer_ihp-sg13g2_slow_wide_medium` miss: peer ratio 1.2684 at inv_4 wide 4 mm: wire_delay_rise_30 (whole study)
- `whirl:study_peer_ihp-sg13g2_slow_wide_short` miss: peer ratio 2.4505 at inv_4 wide 0.5 mm: wire_delay_rise_30 (whole study)
- `whirl:study_peer_ihp-sg13g2_wide_long` miss: peer ratio 1.3912 at inv_4 wide 5 mm: wire_delay_rise_30 (whole study)
- `whirl:study_peer_ihp-sg13g2_wide_medium` miss: peer ratio 2.0409 at inv_4 wide 4 mm: wire_delay_fall_30 (whole study)
- `whirl:study_peer_ihp-sg13g2_wide_short` miss: peer ratio 1.4376 at inv_4 wide 1 mm: wire_delay_rise_30 (whole study)
- `whirl:study_peer_span_sky130A_ff_narrow_inv_4_10` not run: the peer does not fit ngspice's LTRA span: ltra at sky130A inv_4 narrow any ohm cm 10 mm at ff: in two parts its deck still runs 19.974 ns, past 19.312 ns
- `whirl:study_peer_span_sky130A_narrow_inv_4_10` not run: the peer does not fit ngspice's LTRA span: ltra at sky130A inv_4 narrow any ohm cm 10 mm: in two parts its deck still runs 23.953 ns, past 19.312 ns
- `whirl:study_peer_span_sky130A_ss_narrow_buf_8_10` not run: the peer does not fit ngspice's LTRA span: ltra at sky130A buf_8 narrow any ohm cm 10 mm at ss: in two parts its deck still runs 21.330 ns, past 19.312 ns
- `whirl:study_peer_span_sky130A_ss_narrow_inv_4_10` not run: the peer does not fit ngspice's LTRA span: ltra at sky130A inv_4 narrow any ohm cm 10 mm at ss: in two parts its deck still runs 33.783 ns, past 19.312 ns
- `whirl:study_peer_span_sky130A_ss_narrow_inv_4_7` not run: the peer does not fit ngspice's LTRA span: ltra at sky130A inv_4 narrow any ohm cm 7 mm at ss: in two parts its deck still runs 23.903 ns, past 19.312 ns

