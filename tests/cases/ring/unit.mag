magic
tech sky130A
timestamp 0
<< checkpaint >>
rect -630 -630 730 830
<< metal1 >>
rect 0 0 100 200
<< metal2 >>
rect 0 0 20 40
<< end >>
