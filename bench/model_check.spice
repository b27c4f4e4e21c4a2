* Arbrix AM-PM of the whole circuit at the model's check levels
.include model_corner.inc
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param rf_amp=0.6325 t_en=20n t_rf=600n first=120n hold=100n
.param t_stop={t_rf+first+3*hold}
.csparam t_rf={t_rf}
.csparam t_stop={t_stop}
.csparam first={first}
.csparam hold={hold}

* envelope steps 10, 25, 63 and 100% of 0.8 V, rising, each read in its last 8 ns
venv env_s 0 pwl(0 0.08 {t_rf+first} 0.08 {t_rf+first+2n} 0.2 {t_rf+first+hold} 0.2
+ {t_rf+first+hold+2n} 0.504 {t_rf+first+2*hold} 0.504 {t_rf+first+2*hold+2n} 0.8)
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
vtest test_s 0 0
vsel sel_s 0 0

.control
set num_threads=1
let step = 0
let starts = vector(4)
while step < 4
  let starts[step] = t_rf + first + step*hold - 10n
  let step = step + 1
end
.include lib/grid.inc

save v(rfout) v(rfin) v(xpa.vdde) v(env)
tran 1n $&t_stop $&t_rf
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_check.txt v(rfout) v(rfin) v(xpa.vdde) v(env)

shell rm -f model_check_windows.txt
let step = 0
while step < 4
  let start = starts[step]
  echo "$&step $&start" >> model_check_windows.txt
  let step = step + 1
end
.endc
.end
