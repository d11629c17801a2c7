# nineteen_apart layout recipe
kind = "logic"
lef_class = "CORE"
