* under, DA exceeds DB by 1.999 fF
C1 DA 0 9.999f
C2 DB 0 8f
