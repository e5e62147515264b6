// Lumped out16 net whose only capacitor sits on the port node
*SPEF "IEEE 1481-1998"
*DESIGN "pad_ring"
*DATE "none"
*VENDOR "padmodels"
*PROGRAM "padmodels board nets, generated from designs/pad_ring/board.toml"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
out16 O

*D_NET out16 5
*CONN
*P out16 O
*I pad_out16:pad O *D sg13g2_IOPadOut16mA
*CAP
1 out16 5
*END
