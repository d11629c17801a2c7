late_run: resistor divider whose control block runs its .op before the thread line
v1 in 0 2
r1 in mid 1k
r2 mid 0 1k
.op
.control
run
set num_threads=1
echo "idle_swing: deck done"
.endc
.end
