* ====================================================================
* quad_caps.spice
* Extracted capacitors of the quad bench cell
* ====================================================================

* Taken from `signoff extract signoff/prims.toml quad_bench` at commit
* 736b9b0.  Only the capacitor lines are kept, so the file can be
* simulated without device models.

.subckt quad_bench DA GA NA SA DB GB NB SB B
Cw0 B DA 3.0449e-15
Cw1 B DB 3.0415e-15
Cw2 B GA 2.46808e-15
Cw3 B GB 2.46808e-15
Cw4 B NA 1.27474e-15
Cw5 B NB 1.28031e-15
Cw6 B SA 1.42274e-15
Cw7 B SB 1.42274e-15
Cw8 DA DB 1.802e-17
Cw9 DA GA 1.54489e-15
Cw10 DA NA 1.4864e-14
Cw11 DA NB 1.62574e-15
Cw12 DA SA 4.4e-18
Cw13 DA SB 1.5973e-15
Cw14 DB GB 1.54247e-15
Cw15 DB NA 1.63351e-15
Cw16 DB NB 1.49163e-14
Cw17 DB SA 1.59468e-15
Cw18 DB SB 3.37e-18
Cw19 GA GB 5.71e-18
Cw20 GA NA 1.47278e-15
Cw21 GA NB 2.208e-17
Cw22 GA SB 2.12e-18
Cw23 GB NA 3.095e-17
Cw24 GB NB 1.48146e-15
Cw25 GB SA 2.12e-18
Cw26 NA NB 1.71402e-15
Cw27 NA SA 1.46197e-14
Cw28 NA SB 2.6173e-16
Cw29 NB SA 3.969e-16
Cw30 NB SB 1.4691e-14
Cw31 SA SB 5.404e-16
.ends quad_bench
