* Arbrix testbench fixture

* supplies at the pins
vpa33 vpa33 0 {vdd33}
vdd33 vdd33 0 {vdd33}
vdrv vdrv 0 {vdd}
vdd18 vdd18 0 {vdd}

* reference current from the chip's bias generator
ibias 0 ibias 10u
rbias ibias 0 10meg

* tester on the test bus, 50 ohm load on the output
ratb atb 0 10meg
catb atb 0 10p
rload rfout 0 50

* logic pins through 100 ohm with 200 ps edges
ren en_s en 100
rtest test_s test 100
rsel sel_s sel 100
vrst rst_s 0 pwl(0 0 5n 0 5.2n {vdd})
rrst rst_s rst_n 100
vclk clk_s 0 pulse(0 {vdd} 2n 0.2n 0.2n 15.425n 31.25n)
rclk clk_s clk 100

* carrier, 0 dBm available from 50 ohm, from t_rf on
* A testbench that stops the carrier alters the gate source vgap. The ammeter vrf keeps
* the generator's sign, so i(vrf) is negative while it delivers power.
vcarrier rf_raw 0 sin(0 {rf_amp} 2.44e9 {t_rf})
vgap rf_gate 0 pwl(0 1 1 1)
brf rf_s 0 v=v(rf_raw)*v(rf_gate)
rrf rf_s rf_x 50
vrf rfin rf_x 0

* time grid for the DFT windows, set by each testbench's control lines
vgrid grid 0 pwl(0 0 1 0)
rgrid grid 0 1k

* envelope through the radio's 1 kohm source
renv env_s env 1k

xpa rfin rfout env ibias en test sel clk rst_n atb vpa33 vdd33 vdrv vdd18 0 arbrix_pa
