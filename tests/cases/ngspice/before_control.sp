before_control: resistor divider with the thread line above its control block
v1 in 0 2
r1 in mid 1k
r2 mid 0 1k
set num_threads=1
.control
op
print v(mid)
echo "idle_swing: deck done"
.endc
.end
