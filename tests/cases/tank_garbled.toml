[cell]
name = "tank"
ports = ["TP", "TN", "AP", "AN", "VTUNE", "VSS"]

[coil
w_um = 10.0
