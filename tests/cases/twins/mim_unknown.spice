* a MIM of a model that is not the kit's
.subckt mim_unknown NA NB VSS
X1 NA VSS nokit_cap_mim_m3_1 w=10 l=5
C1 NA NB 1f
.ends mim_unknown
