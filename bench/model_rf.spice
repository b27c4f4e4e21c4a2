* Arbrix RF path against a forced stage supply
.include model_cells.inc

.param rf_amp=0.6325 vlog=1.65 t_rf=200n first=40n hold=20n
.csparam t_rf={t_rf}
.csparam first={first}
.csparam hold={hold}

* supplies
vdd33 vdd33 0 {vdd33}
vdrv vdrv 0 {vdd}
vdd18 vdd18 0 {vdd}
vlog vlog_s 0 {vlog}
rlog vlog_s vlog 10

* reference current and the error amplifier's mirror input, which sits about 1 V under VDD33
ibias 0 ibias 10u
rbias ibias 0 10meg
ramp vdd33 ib_amp 100k

* enables, on from the start through 100 ohm with 200 ps edges
* en_ctrl comes from the 3.3 V level shifter, the others from kit buffers on VLOG.
ven_bias en_bias_s 0 pwl(0 0 1n 0 1.2n {vlog})
ren_bias en_bias_s en_bias 100
ven_drv en_drv_s 0 pwl(0 0 1n 0 1.2n {vlog})
ren_drv en_drv_s en_drv 100
vdrive drive_s 0 pwl(0 0 1n 0 1.2n {vlog})
rdrive drive_s drive 100
ven_ctrl en_ctrl_s 0 pwl(0 0 1n 0 1.2n {vdd33})
ren_ctrl en_ctrl_s en_ctrl 100
ratb_off atb_vdde 0 100
rvg_off atb_vg 0 100

* carrier, 0 dBm available from 50 ohm
vcarrier rf_s 0 sin(0 {rf_amp} 2.44e9 {t_rf})
rrf rf_s rf_x 50
vrf rfin rf_x 0

* stage supply, rising through 14 levels from 0 to 1.68 V
* The modulator's pass device is a current source at the carrier, so the supply reaches VDDE
* through 10 nH, damped by 20 ohm so each level settles in a few ns.
* The carrier waits 200 ns, because the cascode gate's 25 pF bypass charges from the control
* circuit's 200 uA. Each level is held for 20 ns, long enough for the feed coil and bypass to
* settle, and the first for 40 ns while the driver tanks start.
vvdde vdde_s 0 pwl(0 0 {t_rf+first} 0
+ {t_rf+first+0.5n} 0.128 {t_rf+first+hold} 0.128 {t_rf+first+hold+0.5n} 0.16
+ {t_rf+first+2*hold} 0.16 {t_rf+first+2*hold+0.5n} 0.208 {t_rf+first+3*hold} 0.208 {t_rf+first+3*hold+0.5n} 0.256
+ {t_rf+first+4*hold} 0.256 {t_rf+first+4*hold+0.5n} 0.32 {t_rf+first+5*hold} 0.32 {t_rf+first+5*hold+0.5n} 0.4
+ {t_rf+first+6*hold} 0.4 {t_rf+first+6*hold+0.5n} 0.512 {t_rf+first+7*hold} 0.512 {t_rf+first+7*hold+0.5n} 0.64
+ {t_rf+first+8*hold} 0.64 {t_rf+first+8*hold+0.5n} 0.8 {t_rf+first+9*hold} 0.8 {t_rf+first+9*hold+0.5n} 1.008
+ {t_rf+first+10*hold} 1.008 {t_rf+first+10*hold+0.5n} 1.28 {t_rf+first+11*hold} 1.28 {t_rf+first+11*hold+0.5n} 1.6
+ {t_rf+first+12*hold} 1.6 {t_rf+first+12*hold+0.5n} 1.68)
rvdde vdde_s vdde_f 0.2
lvdde vdde_f vdde 10n
rdamp vdde_f vdde 20

* blocks of the RF path with the loads they see in the amplifier
xbias ibias en_bias ib_amp ib_ctrl ib_drv ib_det vdd18 0 bias
xdet rfin en_bias ib_det carrier vdd18 0 vlog vdd33 cardet
xdrv rfin gsw gswb en_drv drive ib_drv vdrv 0 gin drvnet
xcore drain gsw gswb vdde vg en_ctrl ib_ctrl vdd33 0 ce_core
xout drain vdde rfout 0 outnet
xbus vdde vg atb atb_vdde atb_vg vdd33 0 testbus
cw_gsw gsw 0 30f
cw_gswb gswb 0 30f
cw_drain drain 0 40f
cw_vg vg 0 20f
cw_atb atb 0 50f
rload rfout 0 50
ratb atb 0 10meg
catb atb 0 10p

* time grid for the DFT windows
vgrid grid 0 pwl(0 0 1 0)
rgrid grid 0 1k

.control
set num_threads=1
let levels = 14
let t_stop = t_rf + first + (levels - 1)*hold
let starts = vector(levels)
let step = 0
while step < levels
  let starts[step] = t_rf + first + step*hold - 10n
  let step = step + 1
end
.include lib/grid.inc

save v(rfout) v(rfin) v(vdde) v(vg) i(vvdde)
tran 1n $&t_stop $&t_rf
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_rf.txt v(rfout) v(rfin) v(vdde) v(vg) i(vvdde)

shell rm -f model_rf_windows.txt
let step = 0
while step < levels
  let start = starts[step]
  echo "$&step $&start" >> model_rf_windows.txt
  let step = step + 1
end
.endc
.end
