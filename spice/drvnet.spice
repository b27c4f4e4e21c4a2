* Class-F driver with its coils
.subckt drvnet RFIN GSW EN_DRV IB_DRV VDRV VSS
xdriver RFIN GSW EN_DRV IB_DRV VDRV VSS gin vbg tmid ddrv cf_driver

* gate coil, tuned with the driver gate and the shunt capacitor
xgate gin vbg coil l=6n

* tank coils
xtank1 VDRV tmid coil l=4n
xtank3 tmid ddrv coil l=1n

.ends drvnet
