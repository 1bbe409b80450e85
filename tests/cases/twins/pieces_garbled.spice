* pieces_garbled, a piece with nothing before its '__'
C1 VC1A VSS 3f
C2 __label6xt1 VSS 4f
C3 VC1B VSS 7f
