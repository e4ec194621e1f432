* Device reader case: made-up transistor lines in every size form the reader takes
.subckt case_microns A B VDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 w=0.42 l=0.15
X1 A B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 A B VSS VSS sky130_fd_pr__nfet_01v8 w = 0.84 l = 0.15
+ nf=2 m=3
M3 A B VSS VSS nshort_model w=1 l=0.15
C0 A B 1e-15
.ends case_microns
.subckt case_metres A B VDD VSS
X0 A B VSS VSS sg13_lv_nmos ad=60.89999f w=1.48u l=130.00n ng=2 m=1 pre_layout=0
X1 A B VDD VDD sg13_lv_pmos w=4.2e-07 l=1.3e-07
.ends case_metres
.subckt case_bad_suffix A B VSS
X0 A B VSS VSS sg13_lv_nmos w=0.42x l=0.13u
.ends case_bad_suffix
.subckt case_no_length A B VSS
X0 A B VSS VSS sg13_lv_nmos w=0.42u
.ends case_no_length
