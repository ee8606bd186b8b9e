* Ideal I and Q LO whose envelope rises from lo_start over lo_rise, and IF outputs held by sources
.subckt qlmv VDD VSS RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS
BTPI TPI VSS V = {lo_amplitude} * min(max((time - {lo_start})/{lo_rise}, 0), 1) * sin(2*pi*{lo_hz}*time)
BTPQ TPQ VSS V = {lo_amplitude} * min(max((time - {lo_start})/{lo_rise}, 0), 1) * sin(2*pi*{lo_hz}*time + {q_lead_deg}*pi/180)
VTNI TNI VSS 0
VTNQ TNQ VSS 0

* IF outputs at 0.6 V, with an offset and a 50 MHz swing on the positive output of each pair
BIFIP IFIP VSS V = 0.6 + {if_offset_i} + {if_slow_i}*sin(2*pi*50e6*time)
VIFIN IFIN VSS 0.6
BIFQP IFQP VSS V = 0.6 + {if_offset_q} + {if_slow_q}*sin(2*pi*50e6*time)
VIFQN IFQN VSS 0.6

* 5 uA from VDDS at 1.2 V
RSUP VDDS VSS 240k
RIREF IREF VSS 10k
.ends qlmv
