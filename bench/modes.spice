* Arbrix device stress through envelope steps, over-range envelope, test mode and disable
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param rf_amp=0.6325 t_en=20n t_rf=700n t_stop={t_rf+1350n}
.param t_test={t_rf+1000n}
.csparam t_stop={t_stop}
.csparam t_test={t_test}

* 10% to 100% and back, over range to 1.0 V and 1.8 V, then full envelope
venv env_s 0 pwl(0 0.08 {t_rf+100n} 0.08 {t_rf+102n} 0.8 {t_rf+250n} 0.8 {t_rf+252n} 0.08
+ {t_rf+400n} 0.08 {t_rf+402n} 1.0 {t_rf+550n} 1.0 {t_rf+552n} 1.8 {t_rf+700n} 1.8 {t_rf+702n} 0.8)

* test mode entered and left at full envelope, then disable with the carrier on
vtest test_s 0 pwl(0 0 {t_rf+800n} 0 {t_rf+800.2n} {vdd} {t_rf+1050n} {vdd} {t_rf+1050.2n} 0)
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd} {t_rf+1200n} {vdd} {t_rf+1200.2n} 0)
vsel sel_s 0 0

.control
tran 0.1n $&t_stop 0 4.1p
set wr_singlescale
set wr_vecnames

* switch gate and output while test mode holds the drive off
let test_end = t_test + 50e-9
meas tran test_gsw_peak_v max v(xpa.gsw) from=$&t_test to=$&test_end
let count = length(time)
let first = count - mean(time ge t_test)*count
let last = count - mean(time gt test_end)*count
let keep_time = time[$&first,$&last]
let keep_out = v(rfout)[$&first,$&last]
set simulation = $curplot
setplot new
let time = {$simulation}.keep_time
let v_rfout = {$simulation}.keep_out
setscale time
wrdata modes.txt v_rfout
setplot $simulation
echo "test $&t_test" > windows.txt

* worst device voltage over the whole run
shell tclsh $ROOT/bench/lib/stress.tcl run.sp stress.ctl stress.map
source stress.ctl
print stress_pct
echo "$&stress_worst" > stress_worst.txt
.endc
.end
