* Class-E output network
.subckt outnet DRAIN VDDE RFOUT VSS

* feed coil, 1.6 nH keeps the DC drop under 0.1 V at 40 mA
xfeed VDDE DRAIN coil l=1.6n

* series capacitor into the 50 ohm load
* The drain capacitance of M2 already exceeds the class-E shunt value for 50 ohm, so no shunt
* capacitor is added and no series coil is used, because a Q = 10 coil there cost more than it filtered.
xc0a DRAIN RFOUT sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc0b DRAIN RFOUT sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* RF bypass of the stage supply
xbypass1 VDDE VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xbypass2 VDDE VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xbypass3 VDDE VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xbypass4 VDDE VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* f0 trap on the stage supply
* The feed coil returns the carrier into VDDE. A 0.25 nH coil keeps the trap's own R near 0.4 ohm,
* so with about 17 pF it shunts the fundamental well under the bypass reactance over the MIM corners.
xtrapl VDDE trap coil l=0.25n
xtrapc1 trap VSS sky130_fd_pr__cap_mim_m3_1 w=67 l=67
xtrapc2 trap VSS sky130_fd_pr__cap_mim_m3_1 w=67 l=67

.ends outnet
