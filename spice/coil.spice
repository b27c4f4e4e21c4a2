* Lumped coil model
.subckt coil a b l=1n
* Set the series R for Q = 10 at 2.44 GHz and keep it at DC, so the feed drop is counted
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/10}
.ends coil

* Centre-tapped transformer, primary p1-p2, secondary s1-ct-s2
* The secondary halves share one winding, so each half's R is set for Q = 10 of the whole
* winding driven from end to end, L(1 + ks) per half.
.subckt xfmr p1 p2 s1 ct s2 lp=4n ls=2.5n k=0.7 ks=0.7
lp p1 pm {lp}
rp pm p2 {2*3.14159265*2.44e9*lp/10}
ls1 s1 m1 {ls}
rs1 m1 ct {2*3.14159265*2.44e9*ls*(1+ks)/10}
ls2 ct m2 {ls}
rs2 m2 s2 {2*3.14159265*2.44e9*ls*(1+ks)/10}
kp1 lp ls1 {k}
kp2 lp ls2 {k}
kss ls1 ls2 {ks}
.ends xfmr
