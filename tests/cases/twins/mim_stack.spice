* a stacked unit on CA against two lower units (m=2) on CB, and a dummy
* strip with both plates on VSS
.subckt mim_stack CA CB VSS
X1 CA VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=5
X2 CA VSS sky130_fd_pr__cap_mim_m3_2 w=10 l=5
X3 CB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=2
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=13.53 w=1
C1 CA VSS 2f
C2 CB VSS 2f
.ends mim_stack
