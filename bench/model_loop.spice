* Arbrix envelope loop, closed-loop response with the dummy load
.include model_cells.inc

.param env_dc=0.32

* supplies
vdd33 vdd33 0 {vdd33}
vpa33 vpa33 0 {vdd33}
vdd18 vdd18 0 {vdd}

* reference current
ibias 0 ibias 10u
rbias ibias 0 10meg

* enables and the dummy load on, as in test mode, through 100 ohm
ven_bias en_bias_s 0 {vdd}
ren_bias en_bias_s en_bias 100
ven_mod en_mod_s 0 {vdd33}
ren_mod en_mod_s en_mod 100
vdummy dummy_s 0 {vdd33}
rdummy dummy_s dummy 100
ven_ctrl en_ctrl_s 0 {vdd33}
ren_ctrl en_ctrl_s en_ctrl 100
ratb_off atb_vdde 0 100
rvg_off atb_vg 0 100

* switch gates held low by the driver's clamp
rgsw gsw 0 100
rgswb gswb 0 100

* envelope at 40% of full scale through the radio's 1 kohm source
venv env_s 0 dc {env_dc} ac 1
renv env_s env 1k

* the modulator with the stage, its output network and the bus on VDDE
xbias ibias en_bias ib_amp ib_ctrl ib_drv ib_det vdd18 0 bias
xenv env vdde en_mod dummy ib_amp vdd33 vpa33 0 envmod
xcore drain gsw gswb vdde vg en_ctrl ib_ctrl vdd33 0 ce_core
xout drain vdde rfout 0 outnet
xbus vdde vg atb atb_vdde atb_vg vdd33 0 testbus
rib_drv vdd18 ib_drv 50k
rib_det vdd18 ib_det 50k
cw_drain drain 0 40f
cw_vg vg 0 20f
cw_atb atb 0 50f
rload rfout 0 50
ratb atb 0 10meg
catb atb 0 10p

.control
set num_threads=1
ac dec 40 100k 1g
let response = v(vdde)/v(env)
let magnitude = mag(response)
let phase = cph(response)*180/pi
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_loop.txt magnitude phase
print v(vdde)[0] v(env)[0]
.endc
.end
