* Arbrix test-mode envelope loop, AC analysis
* The make target writes models.spice and cells.spice into the run folder.
.include models.spice
.include cells.spice

.param level=1.0 vdd=1.8 vdd33=3.3

* supplies
vpa33 vpa33 0 {vdd33}
vdd33 vdd33 0 {vdd33}
vdrv vdrv 0 {vdd}
vdd18 vdd18 0 {vdd}

* reference current
ibias 0 ibias 10u
rbias ibias 0 10meg

* Hold the enables at their test-mode levels through the shifters' output resistance
* Test mode runs the bias, the modulator with the dummy load and the control circuit,
* gates the driver, and puts VDDE on the bus.
ven_bias en_bias_s 0 {vdd}
ren_bias en_bias_s en_bias 100
ven_mod en_mod_s 0 {vdd33}
ren_mod en_mod_s en_mod 100
ven_ctrl en_ctrl_s 0 {vdd33}
ren_ctrl en_ctrl_s en_ctrl 100
vdummy dummy_s 0 {vdd33}
rdummy dummy_s dummy 100
vatb_vdde atb_vdde_s 0 {vdd33}
ratb_vdde atb_vdde_s atb_vdde 100
ratb_vg atb_vg 0 100
ren_drv en_drv 0 100
rdrive drive 0 100

* envelope through the radio's 1 kohm source, RF input idle on 50 ohm
venv env_s 0 {0.8*level}
renv env_s env 1k
rrf rfin 0 50

* the blocks of the envelope loop and its loads, as in arbrix_pa
xbias ibias en_bias ib_amp ib_ctrl ib_drv ib_det vdd18 0 bias
xenv env vdde en_mod dummy ib_amp vdd33 vpa33 0 envmod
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

* current injection at the amplifier side of the loop probe
iinject 0 xenv.fb dc 0

.control
set num_threads=1
option numdgt=12
set wr_singlescale
set wr_vecnames

* Sweep on the 5 MHz grid of the transient tones, voltage injection first
alter @v.xenv.vprobe[acmag] = 1
ac lin 100 5e6 500e6
let fb_re = real(v(xenv.fb))
let fb_im = imag(v(xenv.fb))
let fbdiv_re = real(v(xenv.fbdiv))
let fbdiv_im = imag(v(xenv.fbdiv))
wrdata ac_voltage.txt fb_re fb_im fbdiv_re fbdiv_im

* Repeat with current injection, for the double-injection loop gain
alter @v.xenv.vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac lin 100 5e6 500e6
let probe_re = real(i(v.xenv.vprobe))
let probe_im = imag(i(v.xenv.vprobe))
let amplifier_re = 1 + probe_re
let amplifier_im = probe_im
wrdata ac_current.txt amplifier_re amplifier_im probe_re probe_im

op
print v(vdde) v(xenv.fb) v(xenv.gate)
.endc
.end
