* LO frequency falls with VTUNE: 0.3 pF joins the I tank above 0.5 V and 0.2 pF more above 1.15 V
.subckt qlmv VDD VSS RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS
.model above_half sw vt=0.5 vh=0 ron=1 roff=1e12
.model above_top sw vt=1.15 vh=0 ron=1 roff=1e12
VKICK KICK VSS 1
RKICK KICK SUCAP 0.1
CKI SUCAP TPI 0.5p
CKQ SUCAP TPQ 0.5p

LI TPI TNI 2n
CI TPI TNI 4.625p
SAI TPI XAI VTUNE VSS above_half
CAI XAI TNI 0.3p
SBI TPI XBI VTUNE VSS above_top
CBI XBI TNI 0.2p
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
