// Written by python3 -m whirl bench sta --kit ihp-sg13g2 (whirl/dcalc.py): the moment_matched_pi of the narrow line at 2.5 mm from sg13g2_buf_8 to sg13g2_dfrbp_1 CLK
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

*D_NET route 0.480136342
*CONN
*I u_drv:X O
*I u_ff:CLK I
*CAP
1 u_drv:X 0.0806474056
2 u_ff:CLK 0.399488936
*RES
1 u_drv:X u_ff:CLK 9.97728476
*END
