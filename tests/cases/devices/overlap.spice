* Device reader case: made-up model cards of two bins that both hold W = 0.6 um
.model case_model.1 nmos level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 7E-7
.model case_model.2 nmos level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 1E-6
