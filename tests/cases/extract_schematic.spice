* coil: test case for eggstack.extract, one inductor2 with a MIM coupler and a gate bias rppd
.subckt coil P M VSS
XL1 P M VSS inductor2 w=10u s=2.1u d=176u nr_r=4
XC1 P G cap_cmim w=46u l=46u m=1
XR1 G VSS VSS rppd w=0.5u l=40u
.ends coil
