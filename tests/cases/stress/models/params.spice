* Stress values that the cut-down ff model file names
.param
+ nokit_kvth0_diff = 9.8e-9
