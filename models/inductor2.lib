* Lumped pi model of the SG13_dev inductor2 spiral (first version, constants under review)
.param lscale=1

.subckt inductor2 p m sub w=10u s=2.1u d=170u nr_r=4 oxide=1 fskin=1.572e9

* drawn geometry
.param grid=0.01u
.param dout={d + 2*nr_r*w + 2*(nr_r-1)*(s+grid)}
.param davg={(dout+d)/2}
.param fill={(dout-d)/(dout+d)}
.param spiral={3.3137085*nr_r*(d + w + (nr_r-1)*(w+s+grid))}
.param leads={2*(31u + nr_r*w + (nr_r-1)*s)}
.param area={w*spiral}

* modified Wheeler, octagon
.param lwheeler={2.25*1.2566371e-6*nr_r*nr_r*davg/(1+3.55*fill)}

* series resistance with skin effect
.param rsh2=0.011 t2=3u rsh1=0.018 t1=2u
.param delta2={sqrt(rsh2*t2/(3.1415927*fskin*1.2566371e-6))}
.param delta1={sqrt(rsh1*t1/(3.1415927*fskin*1.2566371e-6))}
.param rseries={rsh2*spiral/w*t2/(delta2*(1-exp(-t2/delta2))) + rsh1*leads/w*t1/(delta1*(1-exp(-t1/delta1)))}

* oxide and substrate
.param cox={max(oxide,0)*4.1*8.854e-12*area/11.23u/2 + 1e-21}
.param hsub=100u rhosub=0.2
.param rsub={2*rhosub*hsub/area}
.param csub={11.9*8.854e-12*area/hsub/2}

L1 p n1 {lscale*lwheeler}
R1 n1 m {rseries}
C1 p xp {cox}
C2 m xm {cox}
R2 xp sub {rsub}
C3 xp sub {csub}
R3 xm sub {rsub}
C4 xm sub {csub}
.ends inductor2
