* Arbrix drawn core at full envelope
.include ../spice/coil.spice
.include ../spice/outnet.spice

.param t_window=30n t_stop={t_window+9n}
.csparam t_window={t_window}
.csparam t_stop={t_stop}

* supplies, VDDE held at full envelope through the modulator's output resistance
vdd33 vdd33 0 {vdd33}
vmod vdde_s 0 1.6
rmod vdde_s vdde 0.5

* control-circuit bias from the bias mirror, enable from a 3.3 V shifter
ictrl ib_ctrl 0 10u
ven en_s 0 {vdd33}
ren en_s en_ctrl 1k

* switch-gate drive from the driver supply, with 40 ps edges through the driver's output resistance
vdrive drive_s 0 pulse(0 {0.95*vdd} 0 40p 40p {0.5/2.44e9-40p} {1/2.44e9})
rdrive drive_s gsw 5

xcore drain gsw vdde vg en_ctrl ib_ctrl vdd33 0 ce_core
xout drain vdde rfout 0 outnet
rload rfout 0 50

* time grid for the DFT window
vgrid grid 0 pwl(0 0 1 0)
rgrid grid 0 1k

.control
let starts = t_window
.include lib/grid.inc
save v(rfout) v(drain) v(vdde) v(vg) v(xcore.sw)
tran 1n $&t_stop
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata core.txt v(rfout) v(drain) v(vdde) v(vg) v(xcore.sw)
echo "full $&t_window" > windows.txt
.endc
.end
