* Error case: the bench flip-flop with a port the bench does not drive
.subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q SCAN_IN
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
