* Arbrix start-up in three supply orders
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param order=0
.param rf_amp=0 t_rf=0 t_en=3.6u t_stop=6.1u env_dc=0.8
.csparam order={order}
.csparam t_en={t_en}
.csparam t_stop={t_stop}
.csparam env_cs={env_dc}
.csparam vdd_cs={vdd}
.csparam vdd33_cs={vdd33}

* full envelope throughout, enable after the supplies are up
venv env_s 0 {env_dc}
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
vtest test_s 0 0
vsel sel_s 0 0

.control
* ramp each supply over 1 us in the order of the run
let first = 0
let second = 1e-6
let third = 2e-6
if order = 0
  let low_start = first
  let pa_start = second
  let high_start = second
end
if order = 1
  let low_start = second
  let pa_start = first
  let high_start = first
end
if order = 2
  let low_start = third
  let pa_start = first
  let high_start = second
end
let ramp18 = vector(6)
let ramp18[0] = 0
let ramp18[1] = 0
let ramp18[2] = low_start + 1e-9
let ramp18[3] = 0
let ramp18[4] = low_start + 1e-6
let ramp18[5] = vdd_cs
let ramp33 = ramp18
let ramp33[2] = high_start + 1e-9
let ramp33[4] = high_start + 1e-6
let ramp33[5] = vdd33_cs
let ramp_pa = ramp33
let ramp_pa[2] = pa_start + 1e-9
let ramp_pa[4] = pa_start + 1e-6
alter @vdd18[pwl] = ramp18
alter @vdrv[pwl] = ramp18
alter @vdd33[pwl] = ramp33
alter @vpa33[pwl] = ramp_pa

* hold the clock until 0.25 us before enable, so VLOG is seen idle and clocked
let clock_start = t_en - 0.25e-6
let clock = vector(7)
let clock[0] = 0
let clock[1] = vdd_cs
let clock[2] = clock_start
let clock[3] = 0.2e-9
let clock[4] = 0.2e-9
let clock[5] = 15.425e-9
let clock[6] = 31.25e-9
alter @vclk[pulse] = clock

tran 1n $&t_stop 0 1n
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xpa.vg) v(xpa.vdde) v(xpa.vlog) v(xpa.en_bias) v(xpa.en_mod) v(xpa.en_ctrl) v(xpa.en_drv) v(xpa.dummy)
echo "enable $&t_en" > windows.txt
echo "idle 3.05e-6" >> windows.txt
echo "clocked $&clock_start" >> windows.txt
echo "envelope $&env_cs" >> windows.txt

* worst device voltage through the whole power-up
shell tclsh $ROOT/bench/lib/stress.tcl run.sp stress.ctl stress.map
source stress.ctl
print stress_pct
echo "$&stress_worst" > stress_worst.txt
.endc
.end
