* one lower MIM unit of caparr_tvc, 13.53 um square
.subckt mim_unit TOP BOT
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53
.ends mim_unit
