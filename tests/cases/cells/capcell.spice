* Test cell with known input capacitances, written for the capacitance test
.subckt capcell CLK D RESET_B Q VPWR VGND
C1 CLK VGND 2f
C2 D VGND 3f
C3 RESET_B VGND 1.5f
R1 Q VGND 1k
.ends
