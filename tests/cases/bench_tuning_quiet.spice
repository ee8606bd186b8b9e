* The tanks of bench_tuning_tank.spice without the coupling capacitors, so nothing rings them
.subckt qlmv VDD VSS RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS
VKICK KICK VSS 1
RKICK KICK SUCAP 0.1

LI TPI TNI 2n
CI TPI TNI 5.125p
VTNI TNI VSS 0
LQ TPQ TNQ 2n
CQ TPQ TNQ 5.125p
VTNQ TNQ VSS 0

* DC paths for the bench's sources and loads
RIREF IREF VSS 10k
RIP IFIP VSS 10k
RIN IFIN VSS 10k
RQP IFQP VSS 10k
RQN IFQN VSS 10k
.ends qlmv
