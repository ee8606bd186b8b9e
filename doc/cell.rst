=============
The QLMV cell
=============

The QLMV cell runs one tail current through a differential LNA, the I and Q
Gilbert quads and a gate-modulated QVCO, and draws it from the supply through
PMOS current sources. The schematic ``cells/qlmv.spice`` is written by
``python3 -m eggstack.qlmv`` from the design point ``design/qlmv.toml``, whose
sizes come from the start-point solver (Start point (eggstack hand)). The two
tanks are instances of the tank cell (QVCO tank). Every element of the cell is
a kit device (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) or our model of the
kit's inductor2, and no ideal element is placed in the cell.

Topology
========

From the supply down, the column of current passes these levels. The IF
current of each mixer passes up through its own channel's core, which acts as a
common-gate stage at 3 MHz, and through the tank coils into the PMOS loads, so
the IF outputs are the supply-side ends of the coils (the A nodes).

.. list-table:: The column from supply to tail
   :header-rows: 1

   * - Level
     - Devices
     - Nodes
   * - IF loads
     - one PMOS current source per IF output, from VDD
     - A nodes IFIP, IFIN, IFQP, IFQN
   * - Tanks
     - one coil per side, from the A node to the tank node
     - tank nodes TPI, TNI, TPQ, TNQ
   * - QVCO cores
     - one core transistor per tank node, its source on a mixer output
     - mixer outputs OIP, OIN, OQP, OQN
   * - Mixers
     - switches from the mixer outputs to the LNA drains
     - LNA drains DP, DN
   * - LNA
     - input pair, each with its degeneration coil Ls
     - tail node T
   * - Tail
     - M_b from T to VSS
     - VSS

.. list-table:: Subcircuits of ``cells/qlmv.spice``
   :header-rows: 1
   :widths: 16 18 66

   * - Subcircuit
     - Instances
     - Contents
   * - qlmv_bias
     - XBIAS
     - The replica of one LNA finger and of M_b's unit with its two
       level-shift resistors, the rppd ladder for VBG, VCM and VCP, and a
       cap_cmim from each of VBL, VBT, VBG, VCM and VCP to VSS
   * - qlmv_lna
     - XLNA
     - DC blocks at RFP and RFN, the gate coils Lg, the gate bias rppd from
       VBL, the input pair with its Cex, the degeneration coils Ls to T, and
       M_b with its gate on VBT
   * - qlmv_quad
     - XQUADI, XQUADQ
     - Four switches of one Gilbert quad. LOP is on the channel's tank node
       TP and LON on TN, the sources are on DP and DN, and the drains on the
       channel's two mixer outputs.
   * - qlmv_core
     - XCOREI, XCOREQ
     - The cross-coupled pair with the capacitor XCS between its sources,
       the two coupling PMOS with their gate couplers and gate bias rppd from
       VCP, and the two core-gate couplers with their bias rppd from VBG
   * - tank
     - XTANKI, XTANKQ
     - The two coils, the varactor banks with their couplers and gate bias,
       and the A-node bypass of one core (QVCO tank)
   * - qlmv_startup
     - XSTART
     - The injecting PMOS on TPI, the PMOS that charges the start-up
       capacitor on SUCAP, the capacitor itself, and the held-off dummy on TPQ
   * - qlmv_ifload
     - XLOADI, XLOADQ
     - The PMOS loads of one channel, the load resistors from each IF output
       to the sense node CMS, and the CMFB amplifier with its output capacitor

Both quads share the LNA drains, so each mixer receives half of the LNA's RF
current. Within a core the capacitor XCS shorts the two sources at the LO, so
the pair oscillates as an ordinary cross-coupled pair, while at the IF the two
sources carry the two halves of the channel's IF current.

Ports
=====

.. list-table:: Ports of the cell
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - Ground and substrate
   * - RFP, RFN
     - input
     - Differential RF input from a 100 ohm differential source, DC blocked in
       the cell
   * - IFIP, IFIN
     - output
     - I channel IF output, the A nodes of the I tank
   * - IFQP, IFQN
     - output
     - Q channel IF output, the A nodes of the Q tank
   * - VTUNE
     - input
     - Varactor control, 0 to 1.2 V
   * - IREF
     - input
     - Bias reference, 20 uA sunk into the cell from a reference generator
   * - VDDS
     - supply
     - Supply of the start-up circuit, tied to VDD in use. It is a port of its
       own so that its residual current can be measured.

For RF above the LO, the differential I output (IFIP - IFIN) leads the
differential Q output (IFQP - IFQN) by 90 degrees. For RF below the LO the
sequence reverses.

The sequence comes from the coupling of the two cores. The coupling gates of
XCOREI take TPQ and TNQ, while those of XCOREQ take TNI and TPI, and that one
inversion makes the Q core's LO lead the I core's. The start-up bench reads the
lead after a supply ramp from zero at every corner. In the signoff run of
2026-12-20 04:44 UTC the Q core's differential tank voltage led the I core's by
90.0 to 90.13 degrees, with the LO at 1381 to 1399 MHz at VTUNE 0.6 V (Benches
on the schematic, section Figures at every corner).

The sign of the IF sequence then follows from the mixers' wiring. Both quads
take LOP on their tank's P node, so with LO_I = cos(w_LO t) and
LO_Q = cos(w_LO t + theta_Q), an RF tone at w_RF gives IF_I = cos(w_IF t) and
IF_Q = cos(w_IF t - theta_Q), with w_IF = w_RF - w_LO. The Q output therefore
lags the I output by the LO's lead of 90 degrees.

The start-up bench fails when the Q core's LO does not lead the I core's by
90 degrees within 45, so a cell that starts in the other quadrature mode
prints no start-up figure. It checks the LO of the two cores, not the IF
outputs. The signed I/Q phase of the IF outputs waits for the conversion bench
(plan:check:iq_sequence in ``signoff/pending``).

Bias
====

The stack current is set by a replica rather than by M_b's output resistance.
IREF is sunk into the gate of XMRL, one finger of the LNA device. A level-shift
rppd (XRS1) runs from that gate to XMRL's drain VBL, and XMRL's source is VBT.
A second, equal rppd (XRS2) runs from VBT to the drain TR of XMRB, the replica
unit of M_b, whose gate is on VBT. IREF flows through all four in series. The
LNA gates are biased from VBL through their gate bias rppd, and M_b's gate is
on VBT.

The LNA gates then sit at VBT plus the replica's gate-source voltage less
IREF times the shift resistance. Each LNA device carries IREF per finger, the
replica's current density, so its gate-source voltage matches the replica's and
its source, the tail node T, sits at VBT less IREF times the shift resistance.
That is also the voltage of TR, so M_b and its replica unit see the same gate
and drain voltages, and the tail current is IREF times the ratio of M_b's
fingers to its replica unit's.

The replica is not exact in one place. Its source sits at VBT, while the pair's
sources sit at the tail node, so the two see different body effects. The solver
counts this by characterising the replica with its source near VBT and the LNA
device with its source at the tail node, and it sets the shift resistance for
the planned tail node at tt. The tail node then sits slightly above TR, so M_b's
drain is above its replica unit's and M_b carries a little more than the mirror
ratio gives. In a scratch operating point (``benches/op.sp`` with the device
currents added, run on 2026-12-20 at 04:10 UTC at commit e1f40fa at every
corner, folder not kept), T was at 0.200 V and TR at 0.182 V at tt, and M_b
carried 2.18 to 2.20 mA over the corners. In a second scratch deck at tt, M_b
alone at the same gate voltage and at TR's drain voltage gave 106.0 times its
replica unit's current. The replica, M_b, the LNA and the CMFB tails are the
same at the present point. Of the bias, only the ladder below VCM has changed
since, to move VCP from 0.40 to 0.25 V.

A ladder of four rppd from VDD to VSS gives the remaining bias voltages. VBG
biases the core gates, VCM is the reference of the IF common mode, and VCP
(0.25 V) biases the gates of the coupling PMOS. The ladder current is separate
from IREF, and every bias node has its own cap_cmim to VSS.

IF loads and common-mode feedback
=================================

Each IF output has a PMOS load with its gate on the CMFB output VC, and a load
resistor to the sense node CMS, the midpoint of the channel's two resistors.
For the differential IF signal CMS is a virtual ground, so each side sees its
load resistor in parallel with the PMOS output resistance. The CMFB amplifier
compares CMS with VCM. Its input pair has the sense node on one side and VCM on
the other, a PMOS mirror loads it, and its tail is biased from VBT. VC rises
when the common mode rises above VCM, which turns the PMOS loads down and brings
the A nodes back. VC is tied to VDD by a cap_cmim, so at high frequency the
PMOS loads see their gates follow their sources.

The CMFB loop rings when the cell starts, which is a known weakness and an
open design finding. A run of the start-up bench at slow with the bias nodes
traced (a scratch run of 2026-12-20, folder not kept) shows it. Until VBT
comes up, near 500 ns, the CMFB tails are off, VC sits near VDD and the IF
loads are off. From 450 to about 900 ns the loop then rings at a period of
about 100 ns before it settles, with VC between 0.65 and 0.76 V, the IF
outputs between 0.75 and 1.06 V and the supply current between 0.9 and
2.8 mA. By estimate the loop has two poles, at the amplifier's output with
its 2 pF and at the A nodes with their 22 pF, and a loop gain near 2,000,
which leaves it poorly damped. The ringing takes up much of the start-up time
at slow (Benches on the schematic, section Start-up at the slow corner).

QVCO core
=========

Each core transistor is reached from the opposite tank node through a coupling
PMOS and then a cap_cmim coupler, and it is biased through rppd from VBG. For
XM1 of a core, whose drain is on TP, the path runs from TN through the coupling
PMOS XMC1 and the coupler XCC1 to its gate. The coupling PMOS has its well on
its own source, the tank node. No DC path joins a core gate to a tank node,
so the pair cannot latch at DC or at the IF through the coils, which are shorts
there (Design review findings, R1).

The gate of each coupling PMOS is driven by the other core's tank through a
cap_cmim and biased from VCP through rppd. The other core's LO thus modulates
the on-resistance in series with the gate, which is how the two cores lock in
quadrature. The coupling strength is set by VCP and the PMOS width rather than
by the LO swing.

VCP sits at 0.25 V, which turns the coupling PMOS further on than the 0.40 V
of commit e1f40fa and puts less resistance in series with the core gates.
Once the coil model took the slow corner's sheet, the point of that commit
stopped oscillating at slow as VTUNE rose. With VCP at 0.25 V and the same
34 um coupling PMOS the cell oscillates at every corner and lscale (Start
point (eggstack hand), section Cores and coupling devices). The design point
has 70 um cores and 34 um coupling PMOS.

Start-up circuit
----------------

The injecting PMOS XMS2 has its source on VDDS, its drain on TPI and its gate
on SUCAP. A long, narrow PMOS with its gate on VSS charges the start-up
capacitor on SUCAP from VDDS. At the DC point SUCAP is at VDDS and XMS2 is
off. Every LO bench that starts from the DC point (the tuning bench and the
tuning sweep) sets SUCAP to 0 V at t = 0 by .ic, so XMS2 injects current into
TPI until the capacitor has charged, and the one-sided kick moves the cell off
its balance point. The start-up bench has no initial condition. It ramps VDD,
VDDS and IREF from zero, and SUCAP, which lags VDDS, kicks the tank during the
ramp. A dummy of XMS2 with its gate on VDDS is held off and loads TPQ the same
way, so both cores see the same capacitance from the start-up circuit.

DC point at every corner
========================

The bench is ``benches/op.sp``, a [[bench]] of ``signoff/qlmv.toml``, run on
the schematic with ``signoff sim signoff/qlmv.toml op --schematic --corner X``.
It places the cell with IREF from VDD, VDDS on VDD through an ammeter, VTUNE at
0.6 V and the specified IF load, prints the node voltages, the vds - vdsat
margins and the supply current, and drives a differential AC current into each
IF pair in turn from 1 kHz to 30 MHz. ``python3 -m eggstack.dcpoint``
(``make dc-point``) runs it at every corner beside the solver's prediction and
writes the table below.

The bench agrees with the prediction to within 13 mV on every node voltage.
The tank nodes sit 11 to 13 mV below the planned VCM. The run that made the
table (2026-12-20 04:58 UTC, commit ab18eee with changes) prints VCM and the A
nodes besides, and shows where this comes from. The ladder's VCM is 6 to 8 mV
low, the A nodes settle less than 1 mV below VCM, and the coil's DC resistance
drops 2 to 7 mV more, most at slow and least at fast, where the coil's sheet
and temperature are highest and lowest. The switches, whose gates sit on the
tank nodes and which carry the higher current described below, drop 3 to
7 mV more than predicted, and the mixer outputs are 2 to 7 mV low, so the LNA
drains are 8 to 10 mV low. The LNA pair therefore keeps 8 to 14 mV less margin
than predicted (60 mV at slow against the rule of 50 mV), while the IF loads
keep 4 to 7 mV more. M_b's margin is within 4 mV of the prediction at every
corner.

The supply current is 2.31 to 2.32 mA against the 2.24 mA predicted. In the
scratch operating point named in section Bias, M_b carried 2.8 to 3.7 % more
than IREF times the mirror ratio, and each CMFB tail carried 33.6 to 35.0 uA
against the 30.1 uA predicted. The amplifier's tail node sits at 0.54 to
0.57 V, above the 0.46 V at which the solver sweeps the tail, and in the
second scratch deck of section Bias the same device at tt, at the same gate
voltage, carried 31.1 uA with its drain at 0.46 V.

The real part of the IF impedance stays positive at every corner, so the cores
do not latch at the IF. Its least value per side (36 to 49 ohm) is 13 to
21 ohm above the prediction. In the scratch operating point of section Bias it
lies at 30 MHz, the top of the sweep, at every corner, where the predicted
least value lies too.

.. include:: dc_point.rst
