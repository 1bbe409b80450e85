* ====================================================================
* parameters_expression.spice
* MIM area coefficient given as an expression
* ====================================================================

.param
+ camimc = {2.0e-15*cap_scale}
+ cpmimc = 0.2e-15
+ m3_dw  = -0.1u
+ tol_m3 = 0.0
