* Ideal parallel RLC between TP and TN, for checking the impedance bench against a hand calculation
.subckt tank TP TN AP AN VTUNE VSS
RP TP TN 1k
LP TP TN 10n
CP TP TN 1p
.ends tank
