* 50 ohm and 0.4 pF from each RF pin to VSS, copied to the I drain nets by noiseless buffers
.subckt qlmv VDD VSS RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS
RP RFP VSS 50
CP RFP VSS 0.4p
RN RFN VSS 50
CN RFN VSS 0.4p
EDP DPI VSS RFP VSS 1
EDN DNI VSS RFN VSS 1

* DC paths for the bench's sources and loads
RIREF IREF VSS 10k
RIP IFIP VSS 10k
RIN IFIN VSS 10k
RQP IFQP VSS 10k
RQN IFQN VSS 10k
.ends qlmv
