* Arbrix top level
.include coil.spice
.include outnet.spice
.include drvnet.spice
.include envmod.spice
.include ctrl.spice

.subckt arbrix_pa rfin rfout env ibias en test sel clk rst_n atb vpa33 vdd33 vdrv vdd18 vss

* logic rail and pin receivers
xrail en test sel clk rst_n en_l test_l sel_l clk_l rst_n_l vlog vdd18 vdd33 vss lograil

* sequencer and level shifters
xctrl en_l test_l sel_l clk_l rst_n_l carrier en_bias en_mod_l en_ctrl_l en_drv drive dummy_l atb_vdde_l
+ atb_vg_l ready vlog vss ctrl
xshift en_mod_l en_ctrl_l dummy_l atb_vdde_l atb_vg_l en_mod en_ctrl dummy atb_vdde atb_vg
+ vdd18 vdd33 vss lvlshift

* bias
xbias ibias en_bias ib_amp ib_ctrl ib_drv ib_det vdd18 vss bias

* carrier detector, holds the dummy load and the switch-gate clamp without drive
xdet rfin en_bias ib_det carrier vdd18 vss vlog vdd33 cardet

* envelope path
xenv env vdde en_mod dummy ib_amp vdd33 vpa33 vss envmod

* RF path
xdrv rfin gsw gswb en_drv drive ib_drv vdrv vss gin drvnet
xcore drain gsw gswb vdde vg en_ctrl ib_ctrl vdd33 vss ce_core
xout drain vdde rfout vss outnet

* test bus
xbus vdde vg atb atb_vdde atb_vg vdd33 vss testbus

* estimated wire loads between blocks
cw_gsw gsw vss 30f
cw_gswb gswb vss 30f
cw_drain drain vss 40f
cw_vg vg vss 20f
cw_atb atb vss 50f
.ends arbrix_pa
