* garbled, a capacitor value that is not a number
C1 DA 0 4f
C2 DB 0 1.4x3f
