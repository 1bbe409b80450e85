* talltap, a hand-written test input: two 2 x 3.6 um ndiff boxes about a 2 x 0.5 um ptap, labelled on metal1
.subckt talltap X
.ends talltap
