* Ideal LO at 1572.42 MHz with Q at lead_before from I until tinj and at lead_after after it; ideal mixers
.subckt qlmv VDD VSS RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS
BTPI TPI VSS V = 0.4*cos(2*pi*1572.42e6*time)
VTNI TNI VSS 0
BTPQ TPQ VSS V = 0.4*cos(2*pi*1572.42e6*time + (time < {tinj} ? {lead_before} : {lead_after})*pi/180)
VTNQ TNQ VSS 0

* matched input
RRF RFP RFN 100

* mixers: 0.6 V plus or minus 5/V times RF and tank, through 1 kohm into 5 pF
BMIP MIP VSS V = 0.6 + 5*v(rfp, rfn)*v(tpi, tni)
BMIN MIN VSS V = 0.6 - 5*v(rfp, rfn)*v(tpi, tni)
BMQP MQP VSS V = 0.6 + 5*v(rfp, rfn)*v(tpq, tnq)
BMQN MQN VSS V = 0.6 - 5*v(rfp, rfn)*v(tpq, tnq)
RIP MIP IFIP 1k
RIN MIN IFIN 1k
RQP MQP IFQP 1k
RQN MQN IFQN 1k
CIP IFIP VSS 5p
CIN IFIN VSS 5p
CQP IFQP VSS 5p
CQN IFQN VSS 5p

* DC paths for the bench's sources and the node of its .ic
RIREF IREF VSS 10k
RSUCAP SUCAP VSS 10k
.ends qlmv
