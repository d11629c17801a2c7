# five_ports layout recipe
kind = "logic"
lef_class = "CORE"
