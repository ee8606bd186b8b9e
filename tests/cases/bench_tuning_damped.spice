* The tanks of bench_tuning_tank.spice, with 10 ohm switched across the I tank above VTUNE 0.5 V
.subckt qlmv VDD VSS RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS
.model damp sw vt=0.5 vh=0 ron=10 roff=1e12
VKICK KICK VSS 1
RKICK KICK SUCAP 0.1
CKI SUCAP TPI 0.5p
CKQ SUCAP TPQ 0.5p

LI TPI TNI 2n
CI TPI TNI 4.625p
SDI TPI TNI VTUNE VSS damp
VTNI TNI VSS 0
LQ TPQ TNQ 2n
CQ TPQ TNQ 4.625p
VTNQ TNQ VSS 0

* DC paths for the bench's sources and loads
RIREF IREF VSS 10k
RIP IFIP VSS 10k
RIN IFIN VSS 10k
RQP IFQP VSS 10k
RQN IFQN VSS 10k
.ends qlmv
