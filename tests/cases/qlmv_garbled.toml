# QLMV design point with an unclosed table header on line 9.

[cell]
name = "qlmv"
ports = ["VDD", "VSS", "RFP", "RFN", "IFIP", "IFIN", "IFQP", "IFQN", "VTUNE", "IREF", "VDDS"]
tank = "design/tank.toml"

# LNA device, each half
[lna
kind = "nmos"
w_um = 172.25
l_um = 0.13
fingers = 53
count = 1
