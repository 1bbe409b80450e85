* one lower MIM unit, summed by hand in twins_test.py
.subckt mim_hand TA BA VSS
X1 TA BA sky130_fd_pr__cap_mim_m3_1 w=10 l=5
C1 TA VSS 1f
.ends mim_hand
