no_threads: resistor divider whose control block lacks the thread line
v1 in 0 2
r1 in mid 1k
r2 mid 0 1k
.control
op
print v(mid)
echo "idle_swing: deck done"
.endc
.end
