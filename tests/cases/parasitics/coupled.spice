* coupled: one coupling and nothing else
.subckt coupled a b
C1 a b 2f
.ends coupled
