* ====================================================================
* parameters_tt.spice
* Round MIM coefficients for the twin-node tests
* ====================================================================

.param
+ camimc = 2.0e-15   ; F/um2
+ cpmimc = 0.2e-15   ; F/um
+ m3_dw  = -0.1u
+ tol_m3 = 0.0
+ m4_dw  = -0.05u
+ tol_m4 = 0.0
