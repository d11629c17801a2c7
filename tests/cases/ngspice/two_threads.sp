two_threads: resistor divider that sets two threads
v1 in 0 2
r1 in mid 1k
r2 mid 0 1k
.control
set num_threads=2
op
print v(mid)
echo "idle_swing: deck done"
.endc
.end
