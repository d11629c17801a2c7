no_control: resistor divider with a dot analysis and no control block
v1 in 0 2
r1 in mid 1k
r2 mid 0 1k
.op
.end
