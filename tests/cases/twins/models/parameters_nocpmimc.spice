* ====================================================================
* parameters_nocpmimc.spice
* MIM coefficients without the perimeter term
* ====================================================================

.param
+ camimc = 2.0e-15
+ m3_dw  = -0.1u
+ tol_m3 = 0.0
