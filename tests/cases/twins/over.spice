* over, DA exceeds DB by 2.001 fF
C1 DA 0 10.001f
C2 DB 0 8f
