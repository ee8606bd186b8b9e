* Two passive tanks of 500 ohm across at 1572.8 MHz, driven only by the bench's injection
.subckt qlmv VDD VSS RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS
LI TPI TNI 2n
CI TPI TNI 5.12p
RPI TPI VSS 250
RNI TNI VSS 250

LQ TPQ TNQ 2n
CQ TPQ TNQ 5.12p
RPQ TPQ VSS 250
RNQ TNQ VSS 250

* DC paths for the bench's sources and loads, and the node of its .ic
RIREF IREF VSS 10k
RIP IFIP VSS 10k
RIN IFIN VSS 10k
RQP IFQP VSS 10k
RQN IFQN VSS 10k
RSUCAP SUCAP VSS 10k
.ends qlmv
