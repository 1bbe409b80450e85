* a transistor of a model that is not the kit's
.subckt dev_unknown NA NB G S B
X1 NA G S B nokit_nfet ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
C1 NA NB 1f
.ends dev_unknown
