Made by `make study` on 2026-12-22 at commit e44c83844157; generator `whirl/report.py`.

# WHIRL release 1: synthesized lines against their targets

Each line is 0.4 wavelengths long at fT and holds 8 sections, the 20 a wavelength of the rule in the paper
"Modeling Methodology for On-Chip Coplanar Transmission Lines over the Lossy Silicon Substrate" (section "General modeling considerations"). ngspice gives the AC two-port of the line, and R, L,
C and G are read from it in two ways. The proof reads one section: the N-th root of the line's ABCD gives the
Z and Y of one section, whatever the section count, so it checks the synthesized network and its netlist
against the closed-form targets on the proof grid, which the synthesis never used. Its bound is 5% at every
point. The distributed reading takes the whole line as a uniform line, so it also carries the segmentation
error of the rule. It is given at fT for 20, 40 and 80 sections a wavelength and is not part of the proof.

## sky130A

fT of sky130_fd_pr__nfet_01v8 at minimum length and 25 C: 62.04 GHz (our ngspice AC run, h21 = 1).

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

| case | R_dc loop, signal and shields (ohm/mm) | R signal alone (ohm/mm) | L_0 (nH/mm) | L_inf (nH/mm) | C_0 (aF/um) | C_inf (aF/um) | f_delta (GHz) | skin depth t/2 (GHz) |
|---|---|---|---|---|---|---|---|---|
| narrow | 27.19 | 18.12 | 0.411 | 0.3037 | 114.6 | 111.6 | 34.69 | 23.32 |
| wide | 9.062 | 4.531 | 0.4339 | 0.3377 | 118.2 | 99.42 | 14.08 | 23.32 |
| paper | 7.25 | 4.833 | 0.5228 | 0.4334 | 99.95 | 77.56 | 13.13 | 23.32 |

R_dc loop is the signal in series with both shields in parallel, Rsh / w + Rsh / (2 ws), because the line
returns its current through the shields. It is the R_dc of the targets, the ladders and both pi models.
R signal alone is Rsh / w, the figure an extractor's SPEF of the signal net holds, so an extracted signal
resistance will read lower than R_dc by the shields' share.

### Proof (per-section reading)

| case | ohm cm | orders (Z, Y) | sections | length (um) | R % | L % | C % | G % | proof |
|---|---|---|---|---|---|---|---|---|---|
| narrow | 1 | (2, 2) | 8 | 981.2 | 0.156 | 0.280 | 0.000 | 0.001 | pass |
| narrow | 13.5 | (2, 2) | 8 | 988.6 | 0.156 | 0.280 | 0.000 | 0.001 | pass |
| wide | 1 | (2, 2) | 8 | 998.6 | 1.264 | 0.645 | 0.002 | 0.024 | pass |
| wide | 13.5 | (2, 2) | 8 | 1044.5 | 1.264 | 0.645 | 0.002 | 0.027 | pass |
| paper | 1 | (2, 2) | 8 | 991.3 | 1.819 | 0.649 | 0.000 | 0.001 | pass |
| paper | 13.5 | (2, 2) | 8 | 1065.9 | 1.819 | 0.649 | 0.000 | 0.001 | pass |

Order search notes:

- every order search met the 2% fit residual

### Segmentation error (distributed reading)

The same lines at 20, 40 and 80 sections a wavelength, read as uniform distributed lines and compared with the
targets at fT. R, L and C meet their bound within 5%, and G within 5% of itself or within 0.1% of abs(Y).

| case | ohm cm | sections a wavelength | sections | R % | L % | C % | G % | G error % of abs(Y) | within bounds |
|---|---|---|---|---|---|---|---|---|---|
| narrow | 1 | 20 | 8 | +3.474 | +1.815 | -0.814 | -17.947 | -0.2356 | MISS G |
| narrow | 13.5 | 20 | 8 | +3.405 | +1.822 | -0.818 | -86.335 | -0.2179 | MISS G |
| wide | 1 | 20 | 8 | +5.921 | +2.282 | -0.813 | -2.898 | -0.2455 | MISS R |
| wide | 13.5 | 20 | 8 | +4.915 | +2.308 | -0.830 | -8.642 | -0.1264 | MISS G |
| paper | 1 | 20 | 8 | +7.928 | +2.301 | -0.806 | -2.229 | -0.2734 | MISS R |
| paper | 13.5 | 20 | 8 | +5.793 | +2.329 | -0.832 | -4.603 | -0.1083 | MISS R |
| narrow | 1 | 40 | 16 | +0.885 | +0.659 | -0.202 | -4.423 | -0.0581 | pass |
| narrow | 13.5 | 40 | 16 | +0.868 | +0.660 | -0.203 | -21.268 | -0.0537 | pass |
| wide | 1 | 40 | 16 | +2.400 | +1.049 | -0.203 | -0.734 | -0.0621 | pass |
| wide | 13.5 | 40 | 16 | +2.156 | +1.055 | -0.206 | -2.119 | -0.0310 | pass |
| paper | 1 | 40 | 16 | +3.308 | +1.056 | -0.200 | -0.551 | -0.0676 | pass |
| paper | 13.5 | 40 | 16 | +2.790 | +1.063 | -0.206 | -1.135 | -0.0267 | pass |
| narrow | 1 | 80 | 32 | +0.255 | +0.374 | -0.050 | -1.102 | -0.0145 | pass |
| narrow | 13.5 | 80 | 32 | +0.251 | +0.375 | -0.051 | -5.297 | -0.0134 | pass |
| wide | 1 | 80 | 32 | +1.546 | +0.746 | -0.051 | -0.201 | -0.0170 | pass |
| wide | 13.5 | 80 | 32 | +1.485 | +0.747 | -0.051 | -0.517 | -0.0076 | pass |
| paper | 1 | 80 | 32 | +2.189 | +0.751 | -0.050 | -0.138 | -0.0170 | pass |
| paper | 13.5 | 80 | 32 | +2.061 | +0.752 | -0.051 | -0.282 | -0.0066 | pass |

Fewest sections a wavelength of those run that bring every quantity within its bound at fT:

| case | ohm cm | fewest sections a wavelength that meet every bound |
|---|---|---|
| narrow | 1 | 40 |
| narrow | 13.5 | 40 |
| wide | 1 | 40 |
| wide | 13.5 | 40 |
| paper | 1 | 40 |
| paper | 13.5 | 40 |

### Transverse-ground cut-off

F_C is the lowest frequency at which 10% of the return current flows in the silicon, with the silicon
described by its complex wavenumber (method in `doc/cutoff.rst`). Below Frel the silicon conducts, above it
the silicon is a dielectric. Where the share never reaches 10%, its largest value is given with the lowest
frequency at which it comes within 0.1% of that value.

| case | ohm cm | F_C (GHz) | Frel (GHz) | silicon regime at F_C |
|---|---|---|---|---|
| narrow | 1 | none (share levels off at 1.07% from 2262 GHz) | 153.6 | dielectric where it levels off |
| narrow | 13.5 | none (share levels off at 0.0862% from 178.2 GHz) | 11.38 | dielectric where it levels off |
| wide | 1 | none (share levels off at 2.08% from 2257 GHz) | 153.6 | dielectric where it levels off |
| wide | 13.5 | none (share levels off at 0.167% from 177.9 GHz) | 11.38 | dielectric where it levels off |
| paper | 1 | none (share levels off at 2.05% from 2297 GHz) | 153.6 | dielectric where it levels off |
| paper | 13.5 | none (share levels off at 0.157% from 178.2 GHz) | 11.38 | dielectric where it levels off |

### Second checks

R and L against the filament solve, C and G against the field solve with complex silicon permittivity,
for every case. A ratio outside 0.7 to 1.3 is a miss and stands in `signoff/pending`.

| case | ohm cm | quantity | frequency (Hz) | target / second solve | within 30% |
|---|---|---|---|---|---|
| narrow | any | R | 1e+06 | 1.0000 | pass |
| narrow | any | R | 1.138e+10 | 1.0157 | pass |
| narrow | any | R | 6.204e+10 | 0.9694 | pass |
| narrow | any | R | 1.536e+11 | 0.8918 | pass |
| narrow | any | L | 1e+06 | 1.0000 | pass |
| narrow | any | L | 1.138e+10 | 0.9910 | pass |
| narrow | any | L | 6.204e+10 | 0.9655 | pass |
| narrow | any | L | 1.536e+11 | 0.9881 | pass |
| narrow | 1 | C | 1e+06 | 1.0000 | pass |
| narrow | 1 | G | 1e+06 | 0.9546 | pass |
| narrow | 1 | C | 1.536e+11 | 1.0004 | pass |
| narrow | 1 | G | 1.536e+11 | 1.0292 | pass |
| narrow | 1 | C | 6.204e+10 | 1.0006 | pass |
| narrow | 1 | G | 6.204e+10 | 0.9929 | pass |
| narrow | 13.5 | C | 1e+06 | 1.0000 | pass |
| narrow | 13.5 | G | 1e+06 | 0.9546 | pass |
| narrow | 13.5 | C | 1.138e+10 | 1.0004 | pass |
| narrow | 13.5 | G | 1.138e+10 | 1.0292 | pass |
| narrow | 13.5 | C | 6.204e+10 | 1.0000 | pass |
| narrow | 13.5 | G | 6.204e+10 | 1.0414 | pass |
| wide | any | R | 1e+06 | 1.0000 | pass |
| wide | any | R | 1.138e+10 | 1.0152 | pass |
| wide | any | R | 6.204e+10 | 0.9467 | pass |
| wide | any | R | 1.536e+11 | 0.9734 | pass |
| wide | any | L | 1e+06 | 1.0000 | pass |
| wide | any | L | 1.138e+10 | 0.9880 | pass |
| wide | any | L | 6.204e+10 | 0.9919 | pass |
| wide | any | L | 1.536e+11 | 0.9975 | pass |
| wide | 1 | C | 1e+06 | 1.0000 | pass |
| wide | 1 | G | 1e+06 | 0.8363 | pass |
| wide | 1 | C | 1.536e+11 | 1.0053 | pass |
| wide | 1 | G | 1.536e+11 | 1.1323 | pass |
| wide | 1 | C | 6.204e+10 | 1.0144 | pass |
| wide | 1 | G | 6.204e+10 | 1.0286 | pass |
| wide | 13.5 | C | 1e+06 | 1.0000 | pass |
| wide | 13.5 | G | 1e+06 | 0.8363 | pass |
| wide | 13.5 | C | 1.138e+10 | 1.0053 | pass |
| wide | 13.5 | G | 1.138e+10 | 1.1323 | pass |
| wide | 13.5 | C | 6.204e+10 | 1.0002 | pass |
| wide | 13.5 | G | 6.204e+10 | 1.1399 | pass |
| paper | any | R | 1e+06 | 1.0000 | pass |
| paper | any | R | 1.138e+10 | 1.0084 | pass |
| paper | any | R | 6.204e+10 | 0.9437 | pass |
| paper | any | R | 1.536e+11 | 0.9815 | pass |
| paper | any | L | 1e+06 | 1.0000 | pass |
| paper | any | L | 1.138e+10 | 0.9880 | pass |
| paper | any | L | 6.204e+10 | 0.9947 | pass |
| paper | any | L | 1.536e+11 | 0.9976 | pass |
| paper | 1 | C | 1e+06 | 1.0000 | pass |
| paper | 1 | G | 1e+06 | 0.6710 | MISS |
| paper | 1 | C | 1.536e+11 | 1.0125 | pass |
| paper | 1 | G | 1.536e+11 | 1.2747 | pass |
| paper | 1 | C | 6.204e+10 | 1.0411 | pass |
| paper | 1 | G | 6.204e+10 | 1.1084 | pass |
| paper | 13.5 | C | 1e+06 | 1.0000 | pass |
| paper | 13.5 | G | 1e+06 | 0.6710 | MISS |
| paper | 13.5 | C | 1.138e+10 | 1.0125 | pass |
| paper | 13.5 | G | 1.138e+10 | 1.2747 | pass |
| paper | 13.5 | C | 6.204e+10 | 1.0004 | pass |
| paper | 13.5 | G | 6.204e+10 | 1.2561 | pass |

## ihp-sg13g2

fT of sg13_lv_nmos at minimum length and 25 C: 92.84 GHz (our ngspice AC run, h21 = 1).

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

| case | R_dc loop, signal and shields (ohm/mm) | R signal alone (ohm/mm) | L_0 (nH/mm) | L_inf (nH/mm) | C_0 (aF/um) | C_inf (aF/um) | f_delta (GHz) | skin depth t/2 (GHz) |
|---|---|---|---|---|---|---|---|---|
| narrow | 8.25 | 5.5 | 0.3227 | 0.2244 | 192.1 | 190.4 | 11.45 | 3.715 |
| wide | 2.75 | 1.375 | 0.386 | 0.2802 | 149 | 139.9 | 3.538 | 3.715 |
| paper | 2.75 | 1.833 | 0.4603 | 0.3559 | 114.3 | 106.4 | 3.723 | 3.715 |

R_dc loop is the signal in series with both shields in parallel, Rsh / w + Rsh / (2 ws), because the line
returns its current through the shields. It is the R_dc of the targets, the ladders and both pi models.
R signal alone is Rsh / w, the figure an extractor's SPEF of the signal net holds, so an extracted signal
resistance will read lower than R_dc by the shields' share.

### Proof (per-section reading)

| case | ohm cm | orders (Z, Y) | sections | length (um) | R % | L % | C % | G % | proof |
|---|---|---|---|---|---|---|---|---|---|
| narrow | 1 | (3, 2) | 8 | 603.7 | 0.261 | 0.368 | 0.000 | 0.001 | pass |
| narrow | 13.5 | (3, 2) | 8 | 604.7 | 0.261 | 0.368 | 0.000 | 0.001 | pass |
| wide | 1 | (3, 2) | 8 | 652.6 | 0.831 | 0.428 | 0.001 | 0.026 | pass |
| wide | 13.5 | (3, 2) | 8 | 659.5 | 0.831 | 0.428 | 0.001 | 0.025 | pass |
| paper | 1 | (3, 2) | 8 | 669.2 | 0.892 | 0.374 | 0.000 | 0.001 | pass |
| paper | 13.5 | (3, 2) | 8 | 677.6 | 0.892 | 0.374 | 0.000 | 0.001 | pass |

Order search notes:

- every order search met the 2% fit residual

### Segmentation error (distributed reading)

The same lines at 20, 40 and 80 sections a wavelength, read as uniform distributed lines and compared with the
targets at fT. R, L and C meet their bound within 5%, and G within 5% of itself or within 0.1% of abs(Y).

| case | ohm cm | sections a wavelength | sections | R % | L % | C % | G % | G error % of abs(Y) | within bounds |
|---|---|---|---|---|---|---|---|---|---|
| narrow | 1 | 20 | 8 | +3.593 | +2.012 | -0.828 | -30.459 | -0.1279 | MISS G |
| narrow | 13.5 | 20 | 8 | +3.550 | +2.013 | -0.829 | -219.386 | -0.1218 | MISS G |
| wide | 1 | 20 | 8 | +4.904 | +2.100 | -0.829 | -3.957 | -0.1170 | pass |
| wide | 13.5 | 20 | 8 | +4.334 | +2.106 | -0.833 | -20.962 | -0.0725 | pass |
| paper | 1 | 20 | 8 | +5.176 | +2.049 | -0.829 | -3.197 | -0.1099 | MISS R |
| paper | 13.5 | 20 | 8 | +4.331 | +2.055 | -0.833 | -14.678 | -0.0590 | pass |
| narrow | 1 | 40 | 16 | +0.994 | +0.773 | -0.206 | -7.504 | -0.0315 | pass |
| narrow | 13.5 | 40 | 16 | +0.984 | +0.774 | -0.206 | -54.032 | -0.0300 | pass |
| wide | 1 | 40 | 16 | +1.825 | +0.840 | -0.205 | -0.995 | -0.0294 | pass |
| wide | 13.5 | 40 | 16 | +1.687 | +0.841 | -0.207 | -5.155 | -0.0178 | pass |
| paper | 1 | 40 | 16 | +1.863 | +0.786 | -0.206 | -0.790 | -0.0271 | pass |
| paper | 13.5 | 40 | 16 | +1.657 | +0.787 | -0.207 | -3.616 | -0.0145 | pass |
| narrow | 1 | 80 | 32 | +0.363 | +0.469 | -0.051 | -1.870 | -0.0079 | pass |
| narrow | 13.5 | 80 | 32 | +0.360 | +0.469 | -0.051 | -13.458 | -0.0075 | pass |
| wide | 1 | 80 | 32 | +1.078 | +0.531 | -0.051 | -0.267 | -0.0079 | pass |
| wide | 13.5 | 80 | 32 | +1.044 | +0.531 | -0.052 | -1.275 | -0.0044 | pass |
| paper | 1 | 80 | 32 | +1.059 | +0.476 | -0.051 | -0.198 | -0.0068 | pass |
| paper | 13.5 | 80 | 32 | +1.008 | +0.476 | -0.052 | -0.900 | -0.0036 | pass |

Fewest sections a wavelength of those run that bring every quantity within its bound at fT:

| case | ohm cm | fewest sections a wavelength that meet every bound |
|---|---|---|
| narrow | 1 | 40 |
| narrow | 13.5 | 40 |
| wide | 1 | 20 |
| wide | 13.5 | 20 |
| paper | 1 | 40 |
| paper | 13.5 | 20 |

### Transverse-ground cut-off

F_C is the lowest frequency at which 10% of the return current flows in the silicon, with the silicon
described by its complex wavenumber (method in `doc/cutoff.rst`). Below Frel the silicon conducts, above it
the silicon is a dielectric. Where the share never reaches 10%, its largest value is given with the lowest
frequency at which it comes within 0.1% of that value.

| case | ohm cm | F_C (GHz) | Frel (GHz) | silicon regime at F_C |
|---|---|---|---|---|
| narrow | 1 | none (share levels off at 1.42% from 2123 GHz) | 153.6 | dielectric where it levels off |
| narrow | 13.5 | none (share levels off at 0.124% from 176.6 GHz) | 11.38 | dielectric where it levels off |
| wide | 1 | none (share levels off at 3.03% from 2134 GHz) | 153.6 | dielectric where it levels off |
| wide | 13.5 | none (share levels off at 0.262% from 176.4 GHz) | 11.38 | dielectric where it levels off |
| paper | 1 | none (share levels off at 2.84% from 2170 GHz) | 153.6 | dielectric where it levels off |
| paper | 13.5 | none (share levels off at 0.238% from 176.8 GHz) | 11.38 | dielectric where it levels off |

### Second checks

R and L against the filament solve, C and G against the field solve with complex silicon permittivity,
for every case. A ratio outside 0.7 to 1.3 is a miss and stands in `signoff/pending`.

| case | ohm cm | quantity | frequency (Hz) | target / second solve | within 30% |
|---|---|---|---|---|---|
| narrow | any | R | 1e+06 | 1.0000 | pass |
| narrow | any | R | 1.138e+10 | 1.0176 | pass |
| narrow | any | R | 9.284e+10 | 0.9381 | pass |
| narrow | any | R | 1.536e+11 | 0.9916 | pass |
| narrow | any | L | 1e+06 | 1.0000 | pass |
| narrow | any | L | 1.138e+10 | 0.9614 | pass |
| narrow | any | L | 9.284e+10 | 0.9990 | pass |
| narrow | any | L | 1.536e+11 | 0.9966 | pass |
| narrow | 1 | C | 1e+06 | 1.0000 | pass |
| narrow | 1 | G | 1e+06 | 0.9590 | pass |
| narrow | 1 | C | 1.536e+11 | 1.0001 | pass |
| narrow | 1 | G | 1.536e+11 | 1.0249 | pass |
| narrow | 1 | C | 9.284e+10 | 1.0002 | pass |
| narrow | 1 | G | 9.284e+10 | 1.0069 | pass |
| narrow | 13.5 | C | 1e+06 | 1.0000 | pass |
| narrow | 13.5 | G | 1e+06 | 0.9590 | pass |
| narrow | 13.5 | C | 1.138e+10 | 1.0001 | pass |
| narrow | 13.5 | G | 1.138e+10 | 1.0249 | pass |
| narrow | 13.5 | C | 9.284e+10 | 1.0000 | pass |
| narrow | 13.5 | G | 9.284e+10 | 1.0404 | pass |
| wide | any | R | 1e+06 | 1.0000 | pass |
| wide | any | R | 1.138e+10 | 0.9374 | pass |
| wide | any | R | 9.284e+10 | 1.0221 | pass |
| wide | any | R | 1.536e+11 | 1.0306 | pass |
| wide | any | L | 1e+06 | 1.0000 | pass |
| wide | any | L | 1.138e+10 | 0.9824 | pass |
| wide | any | L | 9.284e+10 | 0.9939 | pass |
| wide | any | L | 1.536e+11 | 0.9923 | pass |
| wide | 1 | C | 1e+06 | 1.0000 | pass |
| wide | 1 | G | 1e+06 | 0.9490 | pass |
| wide | 1 | C | 1.536e+11 | 1.0009 | pass |
| wide | 1 | G | 1.536e+11 | 1.0407 | pass |
| wide | 1 | C | 9.284e+10 | 1.0015 | pass |
| wide | 1 | G | 9.284e+10 | 1.0204 | pass |
| wide | 13.5 | C | 1e+06 | 1.0000 | pass |
| wide | 13.5 | G | 1e+06 | 0.9490 | pass |
| wide | 13.5 | C | 1.138e+10 | 1.0009 | pass |
| wide | 13.5 | G | 1.138e+10 | 1.0407 | pass |
| wide | 13.5 | C | 9.284e+10 | 1.0000 | pass |
| wide | 13.5 | G | 9.284e+10 | 1.0519 | pass |
| paper | any | R | 1e+06 | 1.0000 | pass |
| paper | any | R | 1.138e+10 | 0.9172 | pass |
| paper | any | R | 9.284e+10 | 1.0170 | pass |
| paper | any | R | 1.536e+11 | 1.0248 | pass |
| paper | any | L | 1e+06 | 1.0000 | pass |
| paper | any | L | 1.138e+10 | 0.9832 | pass |
| paper | any | L | 9.284e+10 | 0.9939 | pass |
| paper | any | L | 1.536e+11 | 0.9928 | pass |
| paper | 1 | C | 1e+06 | 1.0000 | pass |
| paper | 1 | G | 1e+06 | 0.8588 | pass |
| paper | 1 | C | 1.536e+11 | 1.0019 | pass |
| paper | 1 | G | 1.536e+11 | 1.1059 | pass |
| paper | 1 | C | 9.284e+10 | 1.0039 | pass |
| paper | 1 | G | 9.284e+10 | 1.0707 | pass |
| paper | 13.5 | C | 1e+06 | 1.0000 | pass |
| paper | 13.5 | G | 1e+06 | 0.8588 | pass |
| paper | 13.5 | C | 1.138e+10 | 1.0019 | pass |
| paper | 13.5 | G | 1.138e+10 | 1.1059 | pass |
| paper | 13.5 | C | 9.284e+10 | 1.0000 | pass |
| paper | 13.5 | G | 9.284e+10 | 1.1139 | pass |

## The paper's worked example

For w = s = ws = 6 um and t = h = 0.3 um our derivation puts the cut-off at 100 GHz for a substrate of 0.0136 ohm cm.
The paper gives about 0.05 ohm cm (section "Modeling the serial (Z) element", Eq. 1). This is a reported figure, not a pass mark.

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
