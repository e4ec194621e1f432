* Test fixture: copy of build/extracted/sg13g2_dfrbp_2.spice as written by
* `signoff extract signoff/ihp-sg13g2.toml sg13g2_dfrbp_2`
* sg13g2_dfrbp_2, extracted by Magic
.subckt sg13g2_dfrbp_2 Q Q_N CLK D RESET_B VDD VSS
X0 VSS RESET_B net10 VSS sg13_lv_nmos ad=0.1626p pd=1.415u as=60.89999f ps=0.71u w=0.42u l=0.13u pre_layout=0
X1 VDD net5 net2 VDD sg13_lv_pmos ad=0.2014p pd=1.53u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X2 VSS clkneg clkpos VSS sg13_lv_nmos ad=2.59765p pd=16.635u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X3 clkneg CLK VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=1.4292p ps=9.04u w=1.12u l=0.13u pre_layout=0
X4 net8 RESET_B VSS VSS sg13_lv_nmos ad=38.85f pd=0.605u as=0.1701p ps=1.65u w=0.42u l=0.13u pre_layout=0
X5 net9 net4 net8 VSS sg13_lv_nmos ad=0.1596p pd=1.6u as=38.85f ps=0.605u w=0.42u l=0.13u pre_layout=0
X6 net2 net5 net11 VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=37.8f ps=0.6u w=0.42u l=0.13u pre_layout=0
X7 net3 clkpos net5 VDD sg13_lv_pmos ad=52.5f pd=0.67u as=0.19115p ps=1.565u w=0.42u l=0.13u pre_layout=0
X8 clkneg CLK VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=2.59765p ps=16.635u w=0.74u l=0.13u pre_layout=0
X9 db D VDD VDD sg13_lv_pmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X10 net2 RESET_B VDD VDD sg13_lv_pmos ad=79.8f pd=0.8u as=1.4292p ps=9.04u w=0.42u l=0.13u pre_layout=0
X11 Q_N net5 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X12 VSS net2 net12 VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X13 VDD RESET_B db VDD sg13_lv_pmos ad=0.36237p pd=2.605u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X14 net4 net6 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1626p ps=1.415u w=0.74u l=0.13u pre_layout=0
X15 VDD clkneg clkpos VDD sg13_lv_pmos ad=1.4292p pd=9.04u as=0.3864p ps=2.93u w=1.12u l=0.13u pre_layout=0
X16 VSS net5 Q_N VSS sg13_lv_nmos ad=0.1331p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X17 net11 RESET_B VSS VSS sg13_lv_nmos ad=37.8f pd=0.6u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X18 net1 net5 VSS VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.1331p ps=1.12u w=0.64u l=0.13u pre_layout=0
X19 net10 D db VSS sg13_lv_nmos ad=60.89999f pd=0.71u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X20 Q net1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X21 VSS net1 Q VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X22 Q net1 VDD VDD sg13_lv_pmos ad=0.2156p pd=1.505u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X23 net5 clkneg net4 VDD sg13_lv_pmos ad=0.19115p pd=1.565u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X24 VDD net2 net3 VDD sg13_lv_pmos ad=1.4292p pd=9.04u as=52.5f ps=0.67u w=0.42u l=0.13u pre_layout=0
X25 net5 clkneg net12 VSS sg13_lv_nmos ad=0.12665p pd=1.145u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X26 net6 clkneg net7 VDD sg13_lv_pmos ad=79.8f pd=0.8u as=54.6f ps=0.68u w=0.42u l=0.13u pre_layout=0
X27 VDD net1 Q VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2156p ps=1.505u w=1.12u l=0.13u pre_layout=0
X28 db clkpos net6 VDD sg13_lv_pmos ad=0.1428p pd=1.52u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X29 net4 clkpos net5 VSS sg13_lv_nmos ad=0.3473p pd=2.71u as=0.12665p ps=1.145u w=0.74u l=0.13u pre_layout=0
X30 net6 clkneg db VSS sg13_lv_nmos ad=81f pd=0.81u as=0.1296p ps=1.52u w=0.42u l=0.13u pre_layout=0
X31 net7 net4 VDD VDD sg13_lv_pmos ad=54.6f pd=0.68u as=0.1563p ps=1.22u w=0.42u l=0.13u pre_layout=0
X32 Q_N net5 VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2014p ps=1.53u w=1.12u l=0.13u pre_layout=0
X33 net9 clkpos net6 VSS sg13_lv_nmos ad=0.2163p pd=1.87u as=81f ps=0.81u w=0.42u l=0.13u pre_layout=0
X34 net4 net6 VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.36237p ps=2.605u w=1u l=0.13u pre_layout=0
X35 VDD net5 Q_N VDD sg13_lv_pmos ad=0.2083p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X36 VDD RESET_B net6 VDD sg13_lv_pmos ad=0.1563p pd=1.22u as=0.147p ps=1.54u w=0.42u l=0.13u pre_layout=0
X37 net1 net5 VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.2083p ps=1.5u w=1u l=0.13u pre_layout=0
Cw0 CLK RESET_B 6.23e-18
Cw1 CLK VDD 6.932e-17
Cw2 CLK VSS 8.556e-17
Cw3 CLK clkneg 3.3039e-16
Cw4 CLK clkpos 7.15e-18
Cw5 CLK net4 1.063e-16
Cw6 D RESET_B 6.252e-17
Cw7 D VDD 8.874e-17
Cw8 D VSS 1.3559e-16
Cw9 D db 1.5044e-16
Cw10 Q VDD 4.2897e-16
Cw11 Q VSS 2.9198e-16
Cw12 Q net1 1.4356e-16
Cw13 Q_N VDD 3.2355e-16
Cw14 Q_N VSS 1.4562e-16
Cw15 Q_N net1 5.278e-17
Cw16 Q_N net2 1.6081e-16
Cw17 Q_N net5 7.27e-17
Cw18 RESET_B VDD 1.16096e-15
Cw19 RESET_B VSS 5.1275e-16
Cw20 RESET_B clkneg 3.448e-17
Cw21 RESET_B clkpos 4.0733e-16
Cw22 RESET_B db 7.641e-17
Cw23 RESET_B net2 1.1718e-16
Cw24 RESET_B net3 1.83e-18
Cw25 RESET_B net4 3.8118e-16
Cw26 RESET_B net5 1.2753e-16
Cw27 RESET_B net6 2.1407e-16
Cw28 RESET_B net9 1.3e-18
Cw29 VDD VSS 5.7135e-16
Cw30 VDD clkneg 2.4407e-16
Cw31 VDD clkpos 2.029e-16
Cw32 VDD db 7.0629e-16
Cw33 VDD net1 5.4984e-16
Cw34 VDD net2 1.5618e-16
Cw35 VDD net4 7.564e-17
Cw36 VDD net5 2.9165e-16
Cw37 VDD net6 9.217e-17
Cw38 VDD net9 6.73e-18
Cw39 VSS clkneg 4.7144e-16
Cw40 VSS clkpos 1.8788e-16
Cw41 VSS db 1.896e-16
Cw42 VSS net1 4.1128e-16
Cw43 VSS net10 1.22e-18
Cw44 VSS net11 3.63e-18
Cw45 VSS net12 9.171e-17
Cw46 VSS net2 2.2693e-16
Cw47 VSS net4 1.52477e-15
Cw48 VSS net5 4.0568e-16
Cw49 VSS net6 8.762e-17
Cw50 VSS net9 3.759e-17
Cw51 clkneg clkpos 5.3058e-16
Cw52 clkneg db 2.488e-17
Cw53 clkneg net12 1.037e-17
Cw54 clkneg net4 4.437e-16
Cw55 clkneg net5 3.08e-18
Cw56 clkneg net6 2.202e-17
Cw57 clkneg net9 2.489e-17
Cw58 clkpos db 8.858e-17
Cw59 clkpos net12 6.25e-18
Cw60 clkpos net2 4.589e-17
Cw61 clkpos net4 3.005e-16
Cw62 clkpos net5 3.0906e-16
Cw63 clkpos net6 8.62e-18
Cw64 clkpos net9 8.237e-17
Cw65 db net10 6.79e-18
Cw66 db net4 5.1616e-16
Cw67 db net6 7.8507e-16
Cw68 db net7 6.89e-18
Cw69 db net9 2.9725e-16
Cw70 net1 net5 5.13e-17
Cw71 net11 net2 1.88e-18
Cw72 net11 net5 1.88e-18
Cw73 net12 net2 8.59e-18
Cw74 net12 net4 4.2376e-16
Cw75 net12 net5 2.9283e-16
Cw76 net2 net3 1.46e-18
Cw77 net2 net4 2.53e-18
Cw78 net2 net5 3.9948e-16
Cw79 net3 net5 4.92e-18
Cw80 net4 net5 1.501e-17
Cw81 net4 net6 3.4866e-16
Cw82 net4 net8 5.39e-18
Cw83 net4 net9 4.127e-16
Cw84 net6 net9 4.5e-18
.ends sg13g2_dfrbp_2
