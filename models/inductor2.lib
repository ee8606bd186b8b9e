* Lumped pi model of the SG13_dev inductor2 spiral; the same closed forms are in eggstack/inductor.py
* Units inside are um for lengths and areas. Sources of the constants are listed in the design document.
* The metal sheet resistances follow rsh_rhigh from a section of the kit's cornerRES.lib, so a deck without that library stops with the ngspice error "Undefined parameter [rsh_rhigh]".
.param lscale=1

.subckt inductor2 p m sub w=10u s=2.1u d=170u nr_r=4 oxide=1 fskin=1.572e9

* drawn geometry
.param wu={w*1e6} su={s*1e6} du={d*1e6} n={nr_r}
.param outer={du + 2*n*wu + 2*(n-1)*(su + 0.01)}
.param gap={wu/sqrt(2) + su/2 + 0.4143*su + 0.02}
.param jog={(sqrt(2) - 1)*(wu + su)}
.param leadx={ternary_fcn(n > 2, gap + su + 1.5*wu, (wu + su)/2)}
.param leadtop={n*wu + (n - 1)*su + 30}
.param rings={3.3137085*(n*(du + wu) + n*(n - 1)*(wu + su + 0.01))}

* centre-line length and TopVia2 arrays
.param len2={rings - 2*leadx - (n - 1)*(2*gap + wu - jog) + ternary_fcn(n == 1, 2*leadtop - wu, 0)}
.param len1={ternary_fcn(n == 1, 0, (n - 1)*(2*gap + wu + jog) + 2*leadtop - wu)}
.param arrays={ternary_fcn(n == 1, 0, 2*n)}
.param nvia={max(1, floor((wu + 0.06)/1.96))}

* drawn metal area
.param area2={wu*(rings - 2*(2*n - 1)*gap - 2*leadx + wu) + (n - 1)*wu*(2*gap + jog) + 2*gap*wu
+ + ternary_fcn(n == 1, 2*wu*(leadtop + 1) - 2*wu*wu, 0)}
.param area1={ternary_fcn(n == 1, 0, (n - 1)*wu*(2*gap + 2*wu + jog) + 2*wu*(leadtop + 1))}

* modified Wheeler inductance, octagon
.param lwheeler={2.25*1.2566371e-6*n*n*(outer + du)/2*1e-6/(1 + 3.55*(outer - du)/(outer + du))}

* metal sheet corner, TopMetal2 7.5, 11 and 14.5 mohm/sq at rsh_rhigh 1020 (bcs), 1360 (typ) and 1700 (wcs)
.param sheet={1 + (3.5/11)*(rsh_rhigh - 1360)/340}

* series resistance, skin effect at fskin and typical sheet, TopMetal2 temperature coefficient on R1
.param fs={max(fskin, 1)}
.param depth2={sqrt(0.011*3e-6/(3.1415927*fs*1.2566371e-6))}
.param depth1={sqrt(0.018*2e-6/(3.1415927*fs*1.2566371e-6))}
.param skin2={3e-6/(depth2*(1 - exp(-3e-6/depth2)))}
.param skin1={2e-6/(depth1*(1 - exp(-2e-6/depth1)))}
.param rseries={sheet*(0.011*len2*skin2 + 0.018*len1*skin1)/wu + arrays*1.1/(nvia*nvia)}

* oxide and substrate
.param cox={oxide*8.8541878e-12*4.1*(area2/11.23 + area1/6.43)*1e-6/2}
.param radius={sqrt((area2 + area1)/3.1415927)*1e-6}
.param rsub={0.5/(2*radius)}
.param csub={2*8.8541878e-12*11.9*radius}

L1 p n1 {lscale*lwheeler}
R1 n1 m {rseries} tc1=3.8e-3
C1 p xp {cox}
C2 m xm {cox}
R2 xp sub {rsub}
C3 xp sub {csub}
R3 xm sub {rsub}
C4 xm sub {csub}
.ends inductor2
