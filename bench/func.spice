* Arbrix function at 10%, full and zero envelope
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param rf_amp=0.6325 t_en=20n t_rf=600n
.param t_tenth={t_rf+110n} t_full={t_rf+170n} t_zero={t_rf+318n} t_stop={t_rf+327n}
.csparam t_full={t_full}
.csparam t_rf={t_rf}
.csparam t_stop={t_stop}
.csparam t_tenth={t_tenth}
.csparam t_zero={t_zero}

* 10% from the start, then full envelope, then none
* The stage load pulls VDDE low when the carrier starts, and the loop needs about 100 ns to
* bring it back, so the 10% window sits at the end of its level.
* The error amplifier leaves saturation slowly, so the envelope never starts from zero.
* VDDE falls slowly once the envelope is off, so the zero window waits about 140 ns for it.
venv env_s 0 pwl(0 0.08 {t_rf+120n} 0.08 {t_rf+122n} 0.8 {t_rf+180n} 0.8 {t_rf+182n} 0)
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
vtest test_s 0 0
vsel sel_s 0 0

.control
* even grid in the three carrier windows
compose starts values $&t_tenth $&t_full $&t_zero
.include lib/grid.inc

save v(rfout) v(rfin)
tran 1n $&t_stop $&t_rf
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata func.txt v(rfout) v(rfin)
echo "tenth $&t_tenth" > windows.txt
echo "full $&t_full" >> windows.txt
echo "zero $&t_zero" >> windows.txt
.endc
.end
