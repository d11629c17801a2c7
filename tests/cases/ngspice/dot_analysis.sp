dot_analysis: resistor divider whose control block only sets one thread before its .op
v1 in 0 2
r1 in mid 1k
r2 mid 0 1k
.op
.control
* Leave out run: batch mode runs the .op after this block
SET NUM_THREADS = 1
echo "idle_swing: deck done"
.endc
.end
