* Arbrix device stress and VDDE tracking through carrier loss, envelope steps, test mode and disable
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param rf_amp=0.6325 t_en=20n t_rf=600n
* The drive is gated four clocks after TEST rises at most, 125 ns, so the gated window opens 140 ns after it
.param t_test_on={t_rf+560n} t_test_off={t_rf+730n}
.param t_gated={t_rf+700n} t_window={t_rf+705n} t_disable={t_rf+810n} t_stop={t_rf+840n}
.csparam t_rf={t_rf}
.csparam t_gated={t_gated}
.csparam t_window={t_window}
.csparam t_test_off={t_test_off}
.csparam t_disable={t_disable}
.csparam t_stop={t_stop}

* Carrier starts at full envelope, then 100% to 10% and back, over range to 1.0 V and 1.8 V,
* then 10% and 40% for the carrier gaps there and back to full scale before test mode
* The 1.8 V hold lasts 78 ns, because at ss_hot the clamp takes about 70 ns to bring VDDE
* down to its level after the steps over range.
venv env_s 0 pwl(0 0.8 {t_rf+30n} 0.8 {t_rf+32n} 0.08 {t_rf+70n} 0.08 {t_rf+72n} 0.8
+ {t_rf+110n} 0.8 {t_rf+112n} 1.0 {t_rf+150n} 1.0 {t_rf+152n} 1.8 {t_rf+230n} 1.8 {t_rf+232n} 0.8
+ {t_rf+330n} 0.8 {t_rf+332n} 0.08 {t_rf+430n} 0.08 {t_rf+432n} 0.32 {t_rf+530n} 0.32 {t_rf+532n} 0.8)

* test mode entered and left at full envelope, then disable with the carrier on
vtest test_s 0 pwl(0 0 {t_test_on} 0 {t_test_on+0.2n} {vdd} {t_test_off} {vdd} {t_test_off+0.2n} 0)
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd} {t_disable} {vdd} {t_disable+0.2n} 0)
vsel sel_s 0 0

.control
* Stop the carrier for 40 ns at full envelope, 10% and 40%
let gap = 0*vector(26)
let gap[0] = 0
let gap[1] = 1
let index = 0
while index < 3
  let stop = t_rf + 260e-9 + index*100e-9
  let gap[2 + 8*index] = stop
  let gap[3 + 8*index] = 1
  let gap[4 + 8*index] = stop + 1e-9
  let gap[5 + 8*index] = 0
  let gap[6 + 8*index] = stop + 40e-9
  let gap[7 + 8*index] = 0
  let gap[8 + 8*index] = stop + 41e-9
  let gap[9 + 8*index] = 1
  let index = index + 1
end
alter @vgap[pwl] = gap

* even grid in the test-mode window
compose starts values $&t_window
.include lib/grid.inc

save all
tran 1n $&t_stop $&t_rf
set wr_singlescale
set wr_vecnames
option numdgt=12

* dummy load back after the carrier stops, drive released after it returns, at full envelope
let t_off = t_rf + 260e-9
let t_on = t_rf + 300e-9
meas tran dummy_back when v(xpa.dummy)=1.65 rise=1 td=$&t_off
meas tran drive_back when v(xpa.drive)=0.9 rise=1 td=$&t_on
let carrier_loss_ns = (dummy_back - t_off)*1e9
let carrier_start_ns = (drive_back - t_on)*1e9
print carrier_loss_ns carrier_start_ns

* switch gate and output while test mode holds the drive off
meas tran test_gsw_peak_v max v(xpa.gsw) from=$&t_gated to=$&t_test_off
* Keep from 1 ns before the window, because the first step at the window can land a hair after it
let count = length(time)
let first = count - mean(time ge t_window - 1e-9)*count
let last = count - mean(time gt t_test_off)*count
let keep_time = time[$&first,$&last]
let keep_out = v(rfout)[$&first,$&last]
let first = count - mean(time ge t_rf)*count
let last = count - mean(time gt t_disable)*count
let track_time = time[$&first,$&last]
let track_vdde = v(xpa.vdde)[$&first,$&last]
let track_fb = v(xpa.xenv.fb)[$&first,$&last]
set simulation = $curplot
setplot new
let time = {$simulation}.keep_time
let v_rfout = {$simulation}.keep_out
setscale time
wrdata modes.txt v_rfout
setplot new
let time = {$simulation}.track_time
let v_vdde = {$simulation}.track_vdde
let v_fb = {$simulation}.track_fb
setscale time
wrdata tracking.txt v_vdde v_fb
setplot $simulation
echo "test $&t_window" > windows.txt
echo "carrier $&t_rf" >> windows.txt

* worst device voltage over the whole run
shell tclsh $ROOT/bench/lib/stress.tcl run.sp stress.ctl stress.map
source stress.ctl
print stress_pct
echo "$&stress_worst" > stress_worst.txt
.endc
.end
