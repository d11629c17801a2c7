after_analysis: resistor divider that sets one thread after its analysis
v1 in 0 2
r1 in mid 1k
r2 mid 0 1k
.control
op
set num_threads=1
print v(mid)
echo "idle_swing: deck done"
.endc
.end
