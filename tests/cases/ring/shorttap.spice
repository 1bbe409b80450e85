* shorttap, a hand-written test input: a 1 x 0.5 um ndiff over a 1 x 0.25 um ptap, labelled on metal1
.subckt shorttap X
.ends shorttap
