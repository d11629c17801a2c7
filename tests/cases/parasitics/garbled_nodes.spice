* garbled_nodes: a capacitor with one node
.subckt garbled_nodes A Y VSS
C1 A 1f
.ends garbled_nodes
