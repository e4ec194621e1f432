* Error case: a netlist that defines no subcircuit
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.end
