* two_cells: two subcircuits, so the cell must be named
.subckt first a VSS
C1 a VSS 1f
.ends first
.subckt second a VSS
C1 a VSS 2f
.ends second
