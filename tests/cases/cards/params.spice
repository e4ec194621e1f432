* Card change case: made-up parameters
.param case_shift = 0 case_scale = 1 case_k2 = -0.1
