* Card change case: made-up device definitions
.include params.spice

.subckt case_nmos d g s b mult=1
.param l = 1 w = 1 swx_vth = {case_shift}
Mcase_nmos d g s b case_model l = {l} w = {w}
* + delvto = 0.5
+ delvto = {swx_vth*2}

.model case_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7
+ vth0 = 0.4 kvth0 = 9.8E-9 wvth0 = 2E-8 $ vth0 = 9
+ u0 = 0.03 k1 = '0.5*case_scale' k2 = {case_k2 + 0.1}
+ lint = 0.015u
.model case_model.2 nmos
+ level = 54 lmin = 1.8E-7 lmax = 1E-6
+ vth0 = 0.41 lvth0 = 4E-8
+ u0 = 0.031 k1 = 0.52 k2 = -0.02
+ lint = 15n
.ends case_nmos

.subckt case_other d g s b
Mcase_other d g s b case_model_other l = 1 w = 1 delvto = 0.1
.model case_model_other nmos vth0 = 0.3
.ends

.model case_plain nmos (level = 54 vth0 = 0.35 u0 = 0.02)
.model case_binned.1 nmos vth0 = 0.36
.model case_binned.2 nmos vth0 = 0.37
