* Arbrix test-bus readings at forced envelopes of 10, 50 and 100%
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param rf_amp=0 t_rf=0 t_en=20n t_stop=1.92u
.csparam t_stop={t_stop}

* test mode from the start, so the drive is never enabled
venv env_s 0 pwl(0 0.08 1.02u 0.08 1.022u 0.4 1.47u 0.4 1.472u 0.8)
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
vtest test_s 0 {vdd}
vsel sel_s 0 pwl(0 0 0.82u 0 0.8202u {vdd} 1.02u {vdd} 1.0202u 0 1.27u 0 1.2702u {vdd}
+ 1.47u {vdd} 1.4702u 0 1.72u 0 1.7202u {vdd})

.control
save v(atb) v(xpa.vg) v(env)
tran 1n $&t_stop 0.7u 1n
set wr_singlescale
set wr_vecnames
wrdata testbus.txt v(atb) v(xpa.vg) v(env)

* readings: name, start of a 10 ns average, forced envelope (0 for the gate)
echo "vdde_10 0.80e-6" > windows.txt
echo "vg_10 1.00e-6" >> windows.txt
echo "vdde_50 1.25e-6" >> windows.txt
echo "vg_50 1.45e-6" >> windows.txt
echo "vdde_100 1.70e-6" >> windows.txt
echo "vg_100 1.90e-6" >> windows.txt
.endc
.end
