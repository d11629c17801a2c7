comment_only: resistor divider with the thread line only as a comment
v1 in 0 2
r1 in mid 1k
r2 mid 0 1k
.control
* set num_threads=1
op
print v(mid)
echo "idle_swing: deck done"
.endc
.end
