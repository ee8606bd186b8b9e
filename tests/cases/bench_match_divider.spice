* Resistive input: 25 ohm from each RF pin to its I drain net and 50 ohm from there to VSS
.subckt qlmv VDD VSS RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS
RP1 RFP DPI 25
RP2 DPI VSS 50
RN1 RFN DNI 25
RN2 DNI VSS 50

* DC paths for the bench's sources and loads
RIREF IREF VSS 10k
RIP IFIP VSS 10k
RIN IFIN VSS 10k
RQP IFQP VSS 10k
RQN IFQN VSS 10k
.ends qlmv
