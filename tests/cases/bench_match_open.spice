* 75 ohm from each RF pin to VSS and I drain nets on their own resistors, so no signal reaches them
.subckt qlmv VDD VSS RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS
RP RFP VSS 75
RN RFN VSS 75
RDP DPI VSS 50
RDN DNI VSS 50

* DC paths for the bench's sources and loads
RIREF IREF VSS 10k
RIP IFIP VSS 10k
RIN IFIN VSS 10k
RQP IFQP VSS 10k
RQN IFQN VSS 10k
.ends qlmv
