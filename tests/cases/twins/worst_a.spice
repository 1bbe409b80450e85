* NA/NB differs most, A larger
C1 DA 0 4f
C2 DB 0 5f
C3 NA 0 7.5f
C4 NB 0 6f
C5 GA 0 3f
C6 GB 0 3.25f
