* NA/NB differs most, B larger
C1 DA 0 5f
C2 DB 0 4f
C3 NA 0 6f
C4 NB 0 7.5f
C5 GA 0 3.25f
C6 GB 0 3f
