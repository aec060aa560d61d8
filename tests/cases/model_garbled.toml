# A parameter file whose [nodes] table is never closed

temperature = "27 degC"

[nodes
a_capacitance = "1 fF"
