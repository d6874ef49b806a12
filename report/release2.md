Made by `make study` on 2026-12-21 at commit 34213602c209; generator `whirl/release2.py`.

# WHIRL release 2: how much wire model each length class needs

The whole timing study on sky130A, ihp-sg13g2: both cases (narrow, wide), both drivers, both resistivities (1 and 13.5 ohm cm) and the three length classes, every plan variant at the training lengths and the named model with the (3,2) ladder at the unseen lengths, each against the dense reference at the kit's typical corner. A ratio is |model - reference| / max(5% of the reference, 2 ps), worst over driver delay, wire delay, load slew and clock-to-Q, both edges and both input transitions (30 and 150 ps); a model passes at 1 or less. The figures of every bench are in `build/report/release2/figures.csv`, the histograms beside it. The method is in `doc/timing_study.rst`.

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

Named: the plan variant of fewest elements (element count in brackets) that passes every training length; a tie goes to the earlier one in the plan. Worst training and unseen: that model's worst ratio. (3,2) unseen: the finest planned ladder on the unseen lengths. Reference: the reference's largest element count over the class. Extractor pi: the pi of the signal's own resistance and C_0, worst over every length of the class (a reported figure, never named).

| kit | case | driver | ohm cm | class | named (elements) | worst training | worst unseen | (3,2) unseen | reference elements | extractor pi |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | narrow | buf_8 | 1 | short | elmore_pi (3) | 0.065 | 0.066 | 0.004 | 1050 | 0.563 |
| sky130A | narrow | buf_8 | 13.5 | short | elmore_pi (3) | 0.137 | 0.133 | 0.003 | 1050 | 0.560 |
| sky130A | narrow | buf_8 | 1 | medium | elmore_pi (3) | 0.242 | 0.224 | 0.008 | 2650 | 4.085 |
| sky130A | narrow | buf_8 | 13.5 | medium | elmore_pi (3) | 0.289 | 0.272 | 0.007 | 2650 | 4.090 |
| sky130A | narrow | buf_8 | 1 | long | elmore_pi (3) | 0.909 | 0.775 | 0.006 | 6570 | 6.619 |
| sky130A | narrow | buf_8 | 13.5 | long | elmore_pi (3) | 0.938 | 0.805 | 0.003 | 6490 | 6.621 |
| sky130A | narrow | inv_4 | 1 | short | elmore_pi (3) | 0.048 | 0.045 | 0.030 | 1050 | 0.578 |
| sky130A | narrow | inv_4 | 13.5 | short | elmore_pi (3) | 0.145 | 0.123 | 0.035 | 1050 | 0.575 |
| sky130A | narrow | inv_4 | 1 | medium | elmore_pi (3) | 0.125 | 0.119 | 0.034 | 2650 | 4.141 |
| sky130A | narrow | inv_4 | 13.5 | medium | elmore_pi (3) | 0.146 | 0.140 | 0.028 | 2650 | 4.143 |
| sky130A | narrow | inv_4 | 1 | long | elmore_pi (3) | 0.322 | 0.288 | 0.001 | 6570 | 6.648 |
| sky130A | narrow | inv_4 | 13.5 | long | elmore_pi (3) | 0.331 | 0.298 | 0.001 | 6490 | 6.648 |
| sky130A | wide | buf_8 | 1 | short | elmore_pi (3) | 0.060 | 0.059 | 0.005 | 1050 | 0.275 |
| sky130A | wide | buf_8 | 13.5 | short | elmore_pi (3) | 0.746 | 0.678 | 0.010 | 970 | 0.751 |
| sky130A | wide | buf_8 | 1 | medium | elmore_pi (3) | 0.177 | 0.174 | 0.008 | 2650 | 2.023 |
| sky130A | wide | buf_8 | 13.5 | medium | elmore_pi (3) | 0.503 | 0.473 | 0.006 | 2490 | 2.045 |
| sky130A | wide | buf_8 | 1 | long | elmore_pi (3) | 0.356 | 0.360 | 0.008 | 6490 | 9.887 |
| sky130A | wide | buf_8 | 13.5 | long | elmore_pi (3) | 0.435 | 0.417 | 0.003 | 6170 | 9.900 |
| sky130A | wide | inv_4 | 1 | short | elmore_pi (3) | 0.067 | 0.060 | 0.014 | 1050 | 0.284 |
| sky130A | wide | inv_4 | 13.5 | short | elmore_pi (3) | 0.999 | 0.767 | 0.124 | 970 | 1.006 |
| sky130A | wide | inv_4 | 1 | medium | elmore_pi (3) | 0.101 | 0.099 | 0.013 | 2650 | 2.106 |
| sky130A | wide | inv_4 | 13.5 | medium | elmore_pi (3) | 0.319 | 0.270 | 0.040 | 2490 | 2.127 |
| sky130A | wide | inv_4 | 1 | long | elmore_pi (3) | 0.223 | 0.238 | 0.004 | 6490 | 9.957 |
| sky130A | wide | inv_4 | 13.5 | long | elmore_pi (3) | 0.202 | 0.217 | 0.015 | 6170 | 9.961 |
| ihp-sg13g2 | narrow | buf_8 | 1 | short | elmore_pi (3) | 0.118 | 0.104 | 0.001 | 1770 | 0.233 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | short | elmore_pi (3) | 0.117 | 0.103 | 0.001 | 1770 | 0.233 |
| ihp-sg13g2 | narrow | buf_8 | 1 | medium | elmore_pi (3) | 0.283 | 0.263 | 0.002 | 4762 | 1.926 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | medium | elmore_pi (3) | 0.282 | 0.263 | 0.002 | 4674 | 1.924 |
| ihp-sg13g2 | narrow | buf_8 | 1 | long | elmore_pi (3) | 0.628 | 0.550 | 0.002 | 11714 | 6.458 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | long | elmore_pi (3) | 0.625 | 0.548 | 0.002 | 11714 | 6.459 |
| ihp-sg13g2 | narrow | inv_4 | 1 | short | elmore_pi (3) | 0.063 | 0.061 | 0.008 | 1770 | 0.253 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | short | elmore_pi (3) | 0.063 | 0.062 | 0.007 | 1770 | 0.254 |
| ihp-sg13g2 | narrow | inv_4 | 1 | medium | elmore_pi (3) | 0.163 | 0.153 | 0.003 | 4762 | 2.016 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | medium | elmore_pi (3) | 0.162 | 0.153 | 0.003 | 4674 | 2.017 |
| ihp-sg13g2 | narrow | inv_4 | 1 | long | elmore_pi (3) | 0.312 | 0.272 | 0.000 | 11714 | 6.564 |
| ihp-sg13g2 | narrow | inv_4 | 13.5 | long | elmore_pi (3) | 0.311 | 0.271 | 0.000 | 11714 | 6.564 |
| ihp-sg13g2 | wide | buf_8 | 1 | short | elmore_pi (3) | 0.104 | 0.101 | 0.003 | 1682 | 0.093 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | short | elmore_pi (3) | 0.301 | 0.288 | 0.002 | 1682 | 0.298 |
| ihp-sg13g2 | wide | buf_8 | 1 | medium | ladder_21_4 (44) | 0.108 | 0.103 | 0.018 | 4410 | 0.910 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | medium | ladder_21_4 (44) | 0.181 | 0.137 | 0.028 | 4322 | 1.175 |
| ihp-sg13g2 | wide | buf_8 | 1 | long | ladder_21_4 (44) | 0.899 | 0.765 | 0.051 | 10834 | 4.761 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | long | ladder_21_4 (44) | 0.743 | 0.551 | 0.039 | 10746 | 4.206 |
| ihp-sg13g2 | wide | inv_4 | 1 | short | elmore_pi (3) | 0.173 | 0.170 | 0.023 | 1682 | 0.126 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | short | elmore_pi (3) | 0.412 | 0.408 | 0.017 | 1682 | 0.416 |
| ihp-sg13g2 | wide | inv_4 | 1 | medium | elmore_pi (3) | 0.736 | 0.688 | 0.019 | 4410 | 0.906 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | medium | elmore_pi (3) | 0.459 | 0.393 | 0.035 | 4322 | 0.773 |
| ihp-sg13g2 | wide | inv_4 | 1 | long | elmore_pi (3) | 0.852 | 0.801 | 0.016 | 10834 | 4.878 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | long | elmore_pi (3) | 0.677 | 0.693 | 0.017 | 10746 | 4.810 |

## Families

Over the nine training lengths of the three classes (0.5 to 10 mm), where every variant ran: the shortest length at which any member of the family misses, its finest member (the one of most elements) and the shortest length at which that member passes.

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

The pi that an RC extractor writes for the route holds the signal's own resistance, without the shields in series, which carry the return current. Worst ratio over every length of each group, the length and figure where it falls, beside the Elmore pi of the loop resistance (R_dc) over the training lengths.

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

The window of "Figures of merit to characterize the importance of on-chip inductance" (Ismail, Friedman and Neves): tr / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C), here with R_dc, L_0 and C_0 per unit length and tr the fastest driver-output transition of the Elmore pi's bench at each length, at the Liberty header's slew thresholds (20 to 80%). A training length counts as inside where it lies in the window of its own tr. Beside it, the training lengths at which no RC-only model (both pi models, the RC ladders and rc_rule) passes at either resistivity. Agreement counts the training lengths where both say the same.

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

Counts of each plan variant's worst ratio at every length it ran, over every group. A variant without silicon counts once for each resistivity, against that resistivity's reference.

By kit:

| kit | 0 to 0.1 | 0.1 to 0.25 | 0.25 to 0.5 | 0.5 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 and more, failed runs too |
|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | 691 | 304 | 205 | 131 | 68 | 61 | 4 | 0 |
| sky130A | 913 | 331 | 123 | 65 | 8 | 24 | 0 | 0 |

By order:

| order | 0 to 0.1 | 0.1 to 0.25 | 0.25 to 0.5 | 0.5 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 and more, failed runs too |
|---|---|---|---|---|---|---|---|---|
| (0,0) RC | 226 | 253 | 126 | 70 | 25 | 20 | 0 | 0 |
| (0,0) RLC | 68 | 27 | 17 | 10 | 4 | 14 | 4 | 0 |
| (1,1) | 101 | 20 | 11 | 7 | 5 | 0 | 0 | 0 |
| (2,1) | 898 | 229 | 99 | 51 | 13 | 14 | 0 | 0 |
| (3,2) | 238 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| pi | 73 | 104 | 75 | 58 | 29 | 37 | 0 | 0 |

By resistivity:

| resistivity | 0 to 0.1 | 0.1 to 0.25 | 0.25 to 0.5 | 0.5 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 and more, failed runs too |
|---|---|---|---|---|---|---|---|---|
| 1 ohm cm | 969 | 242 | 92 | 72 | 44 | 43 | 2 | 0 |
| 13.5 ohm cm | 635 | 393 | 236 | 124 | 32 | 42 | 2 | 0 |

Images: `ratio_by_kit.png`, `ratio_by_order.png`, `ratio_by_resistivity.png` in `build/report/release2/`.

## SPEF and delay calculator per group

Each pi (Elmore, moment-matched and the extractor's) and each RC ladder (rc_2 to rc_16 and rc_rule) is written as SPEF at every length of every group, a ladder as one detailed net with a capacitance on every node and a resistance on every section, and timed by OpenSTA on our committed Liberty under dmp_ceff_elmore, dmp_ceff_two_pole, arnoldi, one calculator a process. The figures are read from report_checks alone. A pair of SPEF and calculator passes a length where the arrival and the slew at the CLK pin lie within the study's pass mark of the driver on the reference line, on both edges and both input transitions. Named: the passing pair of fewest SPEF elements on every training length, then the cheaper calculator, then the plan's order; worst training and unseen are its ratios. Transistor-level is the study's own named model. The arrival holds the driver's delay too, so its 5% is looser on the wire than the study's own mark, and the next column gives the named pair's wire delay against the reference's (the study's ratio on that figure alone), worst over every length of the class. The last column reads what a flow gets by default, the extractor's pi under dmp_ceff_elmore, worst over every length of the class. prima is not run, because on an NLDM library it falls back to dmp_ceff_elmore, and tests/test_sta_study.py shows the same report at one point. OpenSTA takes no inductance, so where the study names an RLC ladder the best RC SPEF is all a flow can carry.

| kit | case | driver | ohm cm | class | transistor-level | SPEF (elements) | calculator | worst training | worst unseen | wire against the reference | extractor pi, default |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | narrow | buf_8 | 1 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.483 | 0.414 | 0.041 | 0.483 |
| sky130A | narrow | buf_8 | 13.5 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.448 | 0.432 | 0.039 | 0.408 |
| sky130A | narrow | buf_8 | 1 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.419 | 0.408 | 0.168 | 0.351 |
| sky130A | narrow | buf_8 | 13.5 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.432 | 0.422 | 0.174 | 0.364 |
| sky130A | narrow | buf_8 | 1 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.612 | 0.563 | 1.300 | 0.712 |
| sky130A | narrow | buf_8 | 13.5 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.598 | 0.571 | 1.305 | 0.718 |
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
| sky130A | wide | inv_4 | 13.5 | short | elmore_pi | none; best moment_matched_pi | dmp_ceff_elmore | 1.013 | - | 0.116 | 1.013 |
| sky130A | wide | inv_4 | 1 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.313 | 0.312 | 0.093 | 0.291 |
| sky130A | wide | inv_4 | 13.5 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.349 | 0.294 | 0.102 | 0.311 |
| sky130A | wide | inv_4 | 1 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.314 | 0.312 | 0.132 | 0.286 |
| sky130A | wide | inv_4 | 13.5 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.282 | 0.282 | 0.119 | 0.259 |
| ihp-sg13g2 | narrow | buf_8 | 1 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.482 | 0.394 | 0.109 | 0.482 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.467 | 0.377 | 0.109 | 0.467 |
| ihp-sg13g2 | narrow | buf_8 | 1 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.544 | 0.540 | 0.235 | 0.479 |
| ihp-sg13g2 | narrow | buf_8 | 13.5 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.550 | 0.547 | 0.234 | 0.485 |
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
| ihp-sg13g2 | wide | buf_8 | 1 | long | ladder_21_4 | elmore_pi (3) | dmp_ceff_elmore | 0.680 | 0.704 | 3.981 | 0.648 |
| ihp-sg13g2 | wide | buf_8 | 13.5 | long | ladder_21_4 | elmore_pi (3) | dmp_ceff_elmore | 0.600 | 0.640 | 3.131 | 0.584 |
| ihp-sg13g2 | wide | inv_4 | 1 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.674 | 0.761 | 0.185 | 0.761 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | short | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.709 | 0.822 | 0.241 | 0.822 |
| ihp-sg13g2 | wide | inv_4 | 1 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.311 | 0.308 | 0.725 | 0.316 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | medium | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.357 | 0.356 | 0.448 | 0.361 |
| ihp-sg13g2 | wide | inv_4 | 1 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.346 | 0.351 | 0.825 | 0.330 |
| ihp-sg13g2 | wide | inv_4 | 13.5 | long | elmore_pi | elmore_pi (3) | dmp_ceff_elmore | 0.322 | 0.308 | 0.717 | 0.332 |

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

ngspice CPU-s per kit, kind of bench and length class, summed from the runs' own usage as the run cache holds it (a deck run in two parts counts both; a deck that ran again with its edges later counts its last run; variants of one network at a point share a deck, which counts once, under the earliest of them in the plan, and the rest count as benches of no CPU-s).

| kit | kind | class | benches | CPU-s |
|---|---|---|---|---|
| ihp-sg13g2 | extractor | short | 20 | 42 |
| ihp-sg13g2 | extractor | medium | 20 | 37 |
| ihp-sg13g2 | extractor | long | 20 | 75 |
| ihp-sg13g2 | order_sweep | short | 88 | 192 |
| ihp-sg13g2 | order_sweep | medium | 88 | 207 |
| ihp-sg13g2 | order_sweep | long | 88 | 570 |
| ihp-sg13g2 | peer | short | 24 | 65 |
| ihp-sg13g2 | peer | medium | 24 | 142 |
| ihp-sg13g2 | peer | long | 24 | 477 |
| ihp-sg13g2 | pi | short | 32 | 69 |
| ihp-sg13g2 | pi | medium | 30 | 57 |
| ihp-sg13g2 | pi | long | 30 | 111 |
| ihp-sg13g2 | rc_ladder | short | 48 | 103 |
| ihp-sg13g2 | rc_ladder | medium | 48 | 87 |
| ihp-sg13g2 | rc_ladder | long | 48 | 186 |
| ihp-sg13g2 | reference | short | 40 | 120 |
| ihp-sg13g2 | reference | medium | 40 | 305 |
| ihp-sg13g2 | reference | long | 40 | 2069 |
| ihp-sg13g2 | section_sweep | short | 144 | 304 |
| ihp-sg13g2 | section_sweep | medium | 148 | 286 |
| ihp-sg13g2 | section_sweep | long | 148 | 617 |
| ihp-sg13g2 | simplification | short | 72 | 99 |
| ihp-sg13g2 | simplification | medium | 72 | 107 |
| ihp-sg13g2 | simplification | long | 72 | 296 |
| ihp-sg13g2 | twin | short | 8 | 74 |
| ihp-sg13g2 | twin | medium | 8 | 344 |
| ihp-sg13g2 | twin | long | 8 | 2210 |
| sky130A | extractor | short | 20 | 13 |
| sky130A | extractor | medium | 20 | 16 |
| sky130A | extractor | long | 20 | 26 |
| sky130A | order_sweep | short | 88 | 70 |
| sky130A | order_sweep | medium | 88 | 100 |
| sky130A | order_sweep | long | 88 | 234 |
| sky130A | peer | short | 24 | 47 |
| sky130A | peer | medium | 24 | 153 |
| sky130A | peer | long | 22 | 467 |
| sky130A | pi | short | 32 | 21 |
| sky130A | pi | medium | 32 | 26 |
| sky130A | pi | long | 32 | 41 |
| sky130A | rc_ladder | short | 48 | 32 |
| sky130A | rc_ladder | medium | 48 | 40 |
| sky130A | rc_ladder | long | 48 | 62 |
| sky130A | reference | short | 40 | 41 |
| sky130A | reference | medium | 40 | 98 |
| sky130A | reference | long | 40 | 624 |
| sky130A | section_sweep | short | 144 | 96 |
| sky130A | section_sweep | medium | 144 | 116 |
| sky130A | section_sweep | long | 144 | 211 |
| sky130A | simplification | short | 72 | 34 |
| sky130A | simplification | medium | 72 | 42 |
| sky130A | simplification | long | 72 | 102 |
| sky130A | twin | short | 8 | 21 |
| sky130A | twin | medium | 8 | 117 |
| sky130A | twin | long | 8 | 797 |

The models that OpenSTA times ran at every length through the same cache. Their benches, those the study had not run, and the ngspice CPU-s of each, as the cache holds them:

| kit | benches | not in the study | CPU-s | CPU-s not in the study |
|---|---|---|---|---|
| sky130A | 480 | 144 | 446 | 135 |
| ihp-sg13g2 | 480 | 148 | 1225 | 362 |

OpenSTA ran 5760 processes, one a SPEF, calculator and input transition, in 42 s (297 CPU-s), and the whole stage with the models' runs took 45 s.


## Misses

On the printed list (`signoff/pending`):

- `whirl:sta_no_spef_sky130A_wide_inv_4_13.5_short` study result: no SPEF passes the training lengths under any calculator; the best is moment_matched_pi under dmp_ceff_elmore at 1.0135 (0.5 mm, arrival_fall_30), where the transistor-level study names elmore_pi
- `whirl:study_peer_ihp-sg13g2_narrow_short` miss: peer ratio 1.1170 at inv_4 narrow 0.5 mm: wire_delay_rise_30 (whole study)
- `whirl:study_peer_ihp-sg13g2_wide_long` miss: peer ratio 1.3912 at inv_4 wide 5 mm: wire_delay_rise_30 (whole study)
- `whirl:study_peer_ihp-sg13g2_wide_medium` miss: peer ratio 2.0409 at inv_4 wide 4 mm: wire_delay_fall_30 (whole study)
- `whirl:study_peer_ihp-sg13g2_wide_short` miss: peer ratio 1.4376 at inv_4 wide 1 mm: wire_delay_rise_30 (whole study)
- `whirl:study_peer_span_sky130A_narrow_inv_4_10` not run: the peer does not fit ngspice's LTRA span: ltra at sky130A inv_4 narrow any ohm cm 10 mm: in two parts its deck still runs 23.953 ns, past 19.312 ns

