* Class-F driver with its coils and interstage transformer
.subckt drvnet RFIN GSW GSWB EN_DRV DRIVE IB_DRV VDRV VSS GIN
xdriver RFIN GSW GSWB EN_DRV DRIVE IB_DRV VDRV VSS GIN vbg tmid ddrv vbsw cf_driver

* gate coil, tuned with the driver gate and the shunt capacitor
xgate GIN vbg coil l=6n

* f0 tank, whose coil is the transformer primary
* The secondary feeds the switch gate and its antiphase copy, and its centre tap carries the
* switch-gate bias, so the inversion holds whatever the tank tuning does over the MIM corners.
xint VDRV tmid GSW vbsw GSWB xfmr lp=4n ls=2.5n k=0.7 ks=0.7

* 3 f0 tank
xtank3 tmid ddrv coil l=1n

.ends drvnet
