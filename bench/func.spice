* Arbrix function at full, 10% and zero envelope
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param rf_amp=0.6325 t_en=20n t_rf=600n
.param t_full={t_rf+90n} t_tenth={t_rf+190n} t_zero={t_rf+290n} t_stop={t_rf+300n}
.csparam t_full={t_full}
.csparam t_rf={t_rf}
.csparam t_stop={t_stop}
.csparam t_tenth={t_tenth}
.csparam t_zero={t_zero}

* full envelope, then 10%, then none
venv env_s 0 pwl(0 0.8 {t_rf+100n} 0.8 {t_rf+102n} 0.08 {t_rf+200n} 0.08 {t_rf+202n} 0)
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
vtest test_s 0 0
vsel sel_s 0 0

.control
* even grid in the three carrier windows
compose starts values $&t_full $&t_tenth $&t_zero
.include lib/grid.inc

save v(rfout) v(rfin) i(vrf)
tran 1n $&t_stop $&t_rf
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata func.txt v(rfout) v(rfin) i(vrf)
echo "full $&t_full" > windows.txt
echo "tenth $&t_tenth" >> windows.txt
echo "zero $&t_zero" >> windows.txt
.endc
.end
