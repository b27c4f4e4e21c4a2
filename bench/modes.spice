* Arbrix device stress through carrier start and loss, envelope steps, test mode and disable
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param rf_amp=0.6325 t_en=20n t_rf=600n
.param t_off={t_rf+220n} t_on={t_rf+260n} t_test_on={t_rf+290n} t_test_off={t_rf+440n}
.param t_gated={t_rf+410n} t_window={t_rf+415n} t_disable={t_rf+590n} t_stop={t_rf+620n}
.csparam t_rf={t_rf}
.csparam t_off={t_off}
.csparam t_on={t_on}
.csparam t_gated={t_gated}
.csparam t_window={t_window}
.csparam t_test_off={t_test_off}
.csparam t_stop={t_stop}

* carrier starts at full envelope, then 100% to 10% and back, over range to 1.0 V and 1.8 V
venv env_s 0 pwl(0 0.8 {t_rf+30n} 0.8 {t_rf+32n} 0.08 {t_rf+70n} 0.08 {t_rf+72n} 0.8
+ {t_rf+110n} 0.8 {t_rf+112n} 1.0 {t_rf+150n} 1.0 {t_rf+152n} 1.8 {t_rf+190n} 1.8 {t_rf+192n} 0.8)

* test mode entered and left at full envelope, then disable with the carrier on
vtest test_s 0 pwl(0 0 {t_test_on} 0 {t_test_on+0.2n} {vdd} {t_test_off} {vdd} {t_test_off+0.2n} 0)
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd} {t_disable} {vdd} {t_disable+0.2n} 0)
vsel sel_s 0 0

.control
* stop the carrier at full envelope for 40 ns
let gap = 0*vector(10)
let gap[1] = 1
let gap[2] = t_off
let gap[3] = 1
let gap[4] = t_off + 1n
let gap[6] = t_on
let gap[8] = t_on + 1n
let gap[9] = 1
alter @vgap[pwl] = gap

* even grid in the test-mode window
compose starts values $&t_window
.include lib/grid.inc

save all
tran 1n $&t_stop $&t_rf
set wr_singlescale
set wr_vecnames
option numdgt=12

* dummy load back after the carrier stops, drive released after it returns
meas tran dummy_back when v(xpa.dummy)=1.65 rise=1 td=$&t_off
meas tran drive_back when v(xpa.drive)=0.9 rise=1 td=$&t_on
let carrier_loss_ns = (dummy_back - t_off)*1e9
let carrier_start_ns = (drive_back - t_on)*1e9
print carrier_loss_ns carrier_start_ns

* switch gate and output while test mode holds the drive off
meas tran test_gsw_peak_v max v(xpa.gsw) from=$&t_gated to=$&t_test_off
let count = length(time)
let first = count - mean(time ge t_window)*count
let last = count - mean(time gt t_test_off)*count
let keep_time = time[$&first,$&last]
let keep_out = v(rfout)[$&first,$&last]
set simulation = $curplot
setplot new
let time = {$simulation}.keep_time
let v_rfout = {$simulation}.keep_out
setscale time
wrdata modes.txt v_rfout
setplot $simulation
echo "test $&t_window" > windows.txt

* worst device voltage over the whole run
shell tclsh $ROOT/bench/lib/stress.tcl run.sp stress.ctl stress.map
source stress.ctl
print stress_pct
echo "$&stress_worst" > stress_worst.txt
.endc
.end
