# latch layout recipe
kind = "logic"
lef_class = "CORE"
