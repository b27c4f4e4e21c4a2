* Class-F driver with its coils
.subckt drvnet RFIN GSW EN_DRV DRIVE IB_DRV VDRV VSS GIN
xdriver RFIN GSW EN_DRV DRIVE IB_DRV VDRV VSS GIN vbg tmid ddrv cf_driver

* gate coil, tuned with the driver gate and the shunt capacitor
xgate GIN vbg coil l=6n

* tank coils
xtank1 VDRV tmid coil l=4n
xtank3 tmid ddrv coil l=1n

.ends drvnet
