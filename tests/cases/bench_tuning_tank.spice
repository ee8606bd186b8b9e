* Two lossless LC tanks at 1572.02 MHz, rung by the step on SUCAP when the bench releases it
.subckt qlmv VDD VSS RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS
VKICK KICK VSS {kick}
RKICK KICK SUCAP 0.1
CKI SUCAP TPI 0.5p
CKQ SUCAP TPQ 0.5p

LI TPI TNI 2n
CI TPI TNI 4.625p
VTNI TNI VSS 0
LQ TPQ TNQ 2n
CQ TPQ TNQ 4.625p
VTNQ TNQ VSS 0

* DC paths for the bench's sources and loads. With IREF floating, ngspice 45 stops with a
* segmentation fault at the .ic operating point. With the IF outputs floating, the operating point
* falls back to the transient op, which drops the .ic and with it the kick.
RIREF IREF VSS 10k
RIP IFIP VSS 10k
RIN IFIN VSS 10k
RQP IFQP VSS 10k
RQN IFQN VSS 10k
.ends qlmv
