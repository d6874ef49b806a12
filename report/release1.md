Made by `make study` on 2026-12-20 at commit 3b30b33a41e9; generator `whirl/report.py`.

# WHIRL release 1: synthesized lines against their targets

Each line is 0.4 wavelengths long at fT and holds the rule's 8 sections. R, L, C and G are read from the
ngspice AC two-port of the line and compared with the closed-form targets on the proof grid, which the
synthesis never used. The bound is 5% at every point.

## sky130A

fT of sky130_fd_pr__nfet_01v8 at minimum length: 61.84 GHz (our ngspice AC run, h21 = 1).

### Stack

| quantity | value | read from |
|---|---|---|
| thickness (um) | 1.26 | `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech:4941` |
| height above silicon (um) | 5.3711 | `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech:4941` |
| sheet resistance (ohm/sq) | 0.029 | `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech:4994` |
| permittivity below the metal | 3.83382 | `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech:5311` |
| minimum width (um) | 1.6 | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:279` |
| minimum spacing (um) | 1.6 | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:283` |

### Targets

C_0 and C_inf do not depend on the substrate resistivity, nor does the Z side.

| case | R_dc (ohm/mm) | L_0 (nH/mm) | L_inf (nH/mm) | C_0 (aF/um) | C_inf (aF/um) | f_delta (GHz) | skin depth t/2 (GHz) |
|---|---|---|---|---|---|---|---|
| narrow | 27.19 | 0.411 | 0.3037 | 114.6 | 111.6 | 34.69 | 23.32 |
| wide | 9.062 | 0.4339 | 0.3377 | 118.2 | 99.42 | 14.08 | 23.32 |
| paper | 7.25 | 0.5228 | 0.4334 | 99.95 | 77.56 | 13.13 | 23.32 |

### Proof

| case | ohm cm | orders (Z, Y) | sections | length (um) | R % | L % | C % | G % | proof |
|---|---|---|---|---|---|---|---|---|---|
| narrow | 1 | (2, 2) | 8 | 984.2 | 0.156 | 0.277 | 0.000 | 0.001 | pass |
| narrow | 13.5 | (2, 2) | 8 | 991.6 | 0.156 | 0.277 | 0.000 | 0.001 | pass |
| wide | 1 | (2, 2) | 8 | 1001.6 | 1.242 | 0.643 | 0.002 | 0.024 | pass |
| wide | 13.5 | (2, 2) | 8 | 1047.7 | 1.242 | 0.643 | 0.002 | 0.027 | pass |
| paper | 1 | (2, 2) | 8 | 994.2 | 1.792 | 0.648 | 0.000 | 0.001 | pass |
| paper | 13.5 | (2, 2) | 8 | 1069.3 | 1.792 | 0.648 | 0.000 | 0.001 | pass |

Order search notes:

- every order search met the 2% fit residual

### Segmentation error

The same runs read as a distributed line (acosh of the ABCD), against the targets at fT:

| case | ohm cm | R % | L % | C % | G % | G error % of abs(Y) |
|---|---|---|---|---|---|---|
| narrow | 1 | +3.470 | +1.812 | -0.814 | -17.992 | -0.2360 |
| narrow | 13.5 | +3.401 | +1.820 | -0.818 | -86.244 | -0.2183 |
| wide | 1 | +5.896 | +2.279 | -0.813 | -2.900 | -0.2456 |
| wide | 13.5 | +4.893 | +2.306 | -0.830 | -8.630 | -0.1266 |
| paper | 1 | +7.893 | +2.299 | -0.806 | -2.230 | -0.2733 |
| paper | 13.5 | +5.765 | +2.328 | -0.832 | -4.598 | -0.1085 |

### Transverse-ground cut-off

| case | ohm cm | F_C (GHz) |
|---|---|---|
| narrow | 1 | 7575 |
| narrow | 13.5 | 1.023e+05 |
| wide | 1 | 1425 |
| wide | 13.5 | 1.924e+04 |
| paper | 1 | 1292 |
| paper | 13.5 | 1.744e+04 |

### Second checks

R and L against the filament solve, C and G against the field solve with complex silicon permittivity:

| case | ohm cm | quantity | frequency (Hz) | target / second solve | within 30% |
|---|---|---|---|---|---|
| narrow | any | R | 1e+06 | 1.0000 | pass |
| narrow | any | R | 1.138e+10 | 1.0157 | pass |
| narrow | any | R | 6.184e+10 | 0.9698 | pass |
| narrow | any | R | 1.536e+11 | 0.8918 | pass |
| narrow | any | L | 1e+06 | 1.0000 | pass |
| narrow | any | L | 1.138e+10 | 0.9910 | pass |
| narrow | any | L | 6.184e+10 | 0.9654 | pass |
| narrow | any | L | 1.536e+11 | 0.9881 | pass |
| narrow | 1 | C | 1e+06 | 1.0000 | pass |
| narrow | 1 | G | 1e+06 | 0.9546 | pass |
| narrow | 1 | C | 1.536e+11 | 1.0004 | pass |
| narrow | 1 | G | 1.536e+11 | 1.0292 | pass |
| narrow | 1 | C | 6.184e+10 | 1.0006 | pass |
| narrow | 1 | G | 6.184e+10 | 0.9928 | pass |
| narrow | 13.5 | C | 1e+06 | 1.0000 | pass |
| narrow | 13.5 | G | 1e+06 | 0.9546 | pass |
| narrow | 13.5 | C | 1.138e+10 | 1.0004 | pass |
| narrow | 13.5 | G | 1.138e+10 | 1.0292 | pass |
| narrow | 13.5 | C | 6.184e+10 | 1.0000 | pass |
| narrow | 13.5 | G | 6.184e+10 | 1.0414 | pass |

## ihp-sg13g2

fT of sg13_lv_nmos at minimum length: 92.48 GHz (our ngspice AC run, h21 = 1).

### Stack

| quantity | value | read from |
|---|---|---|
| thickness (um) | 3 | `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:25` |
| height above silicon (um) | 11.63 | `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:26-43` |
| sheet resistance (ohm/sq) | 0.011 | `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:25` |
| permittivity below the metal | 4.17696 | `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:26-43` |
| minimum width (um) | 2 | `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:25` |
| minimum spacing (um) | 2 | `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:25` |

### Targets

C_0 and C_inf do not depend on the substrate resistivity, nor does the Z side.

| case | R_dc (ohm/mm) | L_0 (nH/mm) | L_inf (nH/mm) | C_0 (aF/um) | C_inf (aF/um) | f_delta (GHz) | skin depth t/2 (GHz) |
|---|---|---|---|---|---|---|---|
| narrow | 8.25 | 0.3227 | 0.2244 | 192.1 | 190.4 | 11.45 | 3.715 |
| wide | 2.75 | 0.386 | 0.2802 | 149 | 139.9 | 3.538 | 3.715 |
| paper | 2.75 | 0.4603 | 0.3559 | 114.3 | 106.4 | 3.723 | 3.715 |

### Proof

| case | ohm cm | orders (Z, Y) | sections | length (um) | R % | L % | C % | G % | proof |
|---|---|---|---|---|---|---|---|---|---|
| narrow | 1 | (3, 2) | 8 | 606.0 | 0.260 | 0.366 | 0.000 | 0.001 | pass |
| narrow | 13.5 | (3, 2) | 8 | 607.0 | 0.260 | 0.366 | 0.000 | 0.001 | pass |
| wide | 1 | (3, 2) | 8 | 655.1 | 0.807 | 0.426 | 0.001 | 0.026 | pass |
| wide | 13.5 | (3, 2) | 8 | 662.0 | 0.807 | 0.426 | 0.001 | 0.025 | pass |
| paper | 1 | (3, 2) | 8 | 671.8 | 0.891 | 0.373 | 0.000 | 0.001 | pass |
| paper | 13.5 | (3, 2) | 8 | 680.2 | 0.891 | 0.373 | 0.000 | 0.001 | pass |

Order search notes:

- every order search met the 2% fit residual

### Segmentation error

The same runs read as a distributed line (acosh of the ABCD), against the targets at fT:

| case | ohm cm | R % | L % | C % | G % | G error % of abs(Y) |
|---|---|---|---|---|---|---|
| narrow | 1 | +3.583 | +2.009 | -0.828 | -30.481 | -0.1280 |
| narrow | 13.5 | +3.540 | +2.010 | -0.829 | -218.813 | -0.1219 |
| wide | 1 | +4.879 | +2.098 | -0.829 | -3.958 | -0.1171 |
| wide | 13.5 | +4.310 | +2.104 | -0.833 | -20.917 | -0.0726 |
| paper | 1 | +5.153 | +2.048 | -0.829 | -3.197 | -0.1100 |
| paper | 13.5 | +4.309 | +2.053 | -0.833 | -14.648 | -0.0591 |

### Transverse-ground cut-off

| case | ohm cm | F_C (GHz) |
|---|---|---|
| narrow | 1 | 9428 |
| narrow | 13.5 | 1.273e+05 |
| wide | 1 | 673.3 |
| wide | 13.5 | 9089 |
| paper | 1 | 740.8 |
| paper | 13.5 | 1e+04 |

### Second checks

R and L against the filament solve, C and G against the field solve with complex silicon permittivity:

| case | ohm cm | quantity | frequency (Hz) | target / second solve | within 30% |
|---|---|---|---|---|---|
| narrow | any | R | 1e+06 | 1.0000 | pass |
| narrow | any | R | 1.138e+10 | 1.0176 | pass |
| narrow | any | R | 9.248e+10 | 0.9376 | pass |
| narrow | any | R | 1.536e+11 | 0.9916 | pass |
| narrow | any | L | 1e+06 | 1.0000 | pass |
| narrow | any | L | 1.138e+10 | 0.9614 | pass |
| narrow | any | L | 9.248e+10 | 0.9990 | pass |
| narrow | any | L | 1.536e+11 | 0.9966 | pass |
| narrow | 1 | C | 1e+06 | 1.0000 | pass |
| narrow | 1 | G | 1e+06 | 0.9590 | pass |
| narrow | 1 | C | 1.536e+11 | 1.0001 | pass |
| narrow | 1 | G | 1.536e+11 | 1.0249 | pass |
| narrow | 1 | C | 9.248e+10 | 1.0002 | pass |
| narrow | 1 | G | 9.248e+10 | 1.0067 | pass |
| narrow | 13.5 | C | 1e+06 | 1.0000 | pass |
| narrow | 13.5 | G | 1e+06 | 0.9590 | pass |
| narrow | 13.5 | C | 1.138e+10 | 1.0001 | pass |
| narrow | 13.5 | G | 1.138e+10 | 1.0249 | pass |
| narrow | 13.5 | C | 9.248e+10 | 1.0000 | pass |
| narrow | 13.5 | G | 9.248e+10 | 1.0404 | pass |

## Paper's worked example

For w = s = ws = 6 um and t = h = 0.3 um our derivation puts the cut-off at 100 GHz for a substrate of 0.0271 ohm cm.
The paper gives about 0.05 ohm cm. This is a reported figure, not a pass mark.

## Files

- `errors_sky130A.png`
- `errors_ihp-sg13g2.png`
- `models_sky130A.png`
- `models_ihp-sg13g2.png`
- `touchstone/sky130A_line_narrow_1.s2p`
- `touchstone/sky130A_line_narrow_13p5.s2p`
- `touchstone/sky130A_line_wide_1.s2p`
- `touchstone/sky130A_line_wide_13p5.s2p`
- `touchstone/sky130A_line_paper_1.s2p`
- `touchstone/sky130A_line_paper_13p5.s2p`
- `touchstone/ihp-sg13g2_line_narrow_1.s2p`
- `touchstone/ihp-sg13g2_line_narrow_13p5.s2p`
- `touchstone/ihp-sg13g2_line_wide_1.s2p`
- `touchstone/ihp-sg13g2_line_wide_13p5.s2p`
- `touchstone/ihp-sg13g2_line_paper_1.s2p`
- `touchstone/ihp-sg13g2_line_paper_13p5.s2p`
