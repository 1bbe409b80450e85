* short, a capacitor with no second net
C1 DA 0 4f
C2 DB 4f
