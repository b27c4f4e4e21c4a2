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

* driver stage, a square wave with 40 ps edges into the transformer primary through its output resistance
vdrv vdrv 0 {vdd}
vdrive drive_s 0 pulse(0 {0.9*vdd} 0 40p 40p {0.5/2.44e9-40p} {1/2.44e9})
rdrive drive_s primary 20
xint vdrv primary gsw vbsw gswb xfmr lp=4n ls=2.5n k=0.7 ks=0.7

* switch-gate bias at the centre tap, and the driver's dummy gate on the antiphase end
rbias1 vdrv vbsw 27k
rbias2 vbsw 0 30k
cbias vbsw 0 2p
xdummy 0 gswb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=500 nf=200

xcore drain gsw gswb vdde vg en_ctrl ib_ctrl vdd33 0 ce_core
xout drain vdde rfout 0 outnet
rload rfout 0 50

* time grid for the DFT window
vgrid grid 0 pwl(0 0 1 0)
rgrid grid 0 1k

.control
let starts = t_window
.include lib/grid.inc
save v(rfout) v(drain) v(vdde) v(vg) v(xcore.sw) v(gsw)
tran 1n $&t_stop
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata core.txt v(rfout) v(drain) v(vdde) v(vg) v(xcore.sw) v(gsw)
echo "full $&t_window" > windows.txt
.endc
.end
