// Written by python3 -m whirl bench sta --kit sky130A (whirl/dcalc.py): the moment_matched_pi of the narrow line at 2 mm from sky130_fd_sc_hd__buf_8 to sky130_fd_sc_hd__dfxtp_1 CLK
*SPEF "IEEE 1481-1998"
*DESIGN "pi_bench"
*DATE ""
*VENDOR ""
*PROGRAM "whirl"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET route 0.229258467
*CONN
*I u_drv:X O
*I u_ff:CLK I
*CAP
1 u_drv:X 0.038431614
2 u_ff:CLK 0.190826853
*RES
1 u_drv:X u_ff:CLK 26.2515553
*END
