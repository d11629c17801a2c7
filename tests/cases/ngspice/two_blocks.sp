two_blocks: resistor divider whose first control block runs op, the second sets one thread
v1 in 0 2
r1 in mid 1k
r2 mid 0 1k
.control
op
print v(mid)
.endc
.control
set num_threads=1
echo "idle_swing: deck done"
.endc
.end
