* Lumped coil model
.subckt coil a b l=1n
* Set the series R for Q = 10 at 2.44 GHz and keep it at DC, so the feed drop is counted
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/10}
.ends coil
