no_analysis: resistor divider whose control block runs nothing and lacks the thread line
v1 in 0 2
r1 in mid 1k
r2 mid 0 1k
.control
echo "idle_swing: deck done"
.endc
.end
