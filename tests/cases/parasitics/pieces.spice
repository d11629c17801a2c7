* pieces: nets cut into pieces as signoff writes them where parasitics = "rc"
.subckt pieces a b VSS
Rw0 a a__label0xt0 10
Rw1 b b__a_21_506n0 10
C1 a__label0xt0 b__a_21_506n0 1f
C2 a b 0.5f
C3 a__label0xt0 VSS 2f
C4 b__a_21_506n0 b__a_21_506t1 0.25f
.ends pieces
