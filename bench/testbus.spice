* Arbrix test-bus readings at forced envelopes of 10, 50 and 100%
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param rf_amp=0 t_rf=0 t_en=20n t_stop=3.46u
.csparam t_stop={t_stop}

* test mode from the start, so the drive is never enabled
* each level is read from VDDE, then from the gate, 0.45 us after SEL changes
venv env_s 0 pwl(0 0.08 1.5u 0.08 1.502u 0.4 2.5u 0.4 2.502u 0.8)
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
vtest test_s 0 {vdd}
vsel sel_s 0 pwl(0 0 1.0u 0 1.0002u {vdd} 1.5u {vdd} 1.5002u 0 2.0u 0 2.0002u {vdd}
+ 2.5u {vdd} 2.5002u 0 3.0u 0 3.0002u {vdd})

.control
save v(atb) v(xpa.vg) v(env)
tran 1n $&t_stop 0.7u 1n
set wr_singlescale
set wr_vecnames
wrdata testbus.txt v(atb) v(xpa.vg) v(env)

* readings: name and start of a 10 ns average
echo "vdde_10 0.95e-6" > windows.txt
echo "vg_10 1.45e-6" >> windows.txt
echo "vdde_50 1.95e-6" >> windows.txt
echo "vg_50 2.45e-6" >> windows.txt
echo "vdde_100 2.95e-6" >> windows.txt
echo "vg_100 3.45e-6" >> windows.txt
.endc
.end
