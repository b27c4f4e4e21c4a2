* Arbrix AM-AM, AM-PM, power and efficiency at six static envelope levels
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param rf_amp=0.6325 t_en=20n t_rf=600n first=120n hold=100n
.param t_stop={t_rf+first+6*hold}
.csparam t_rf={t_rf}
.csparam t_stop={t_stop}
.csparam first={first}
.csparam hold={hold}

* envelope steps 10, 25, 40, 55, 70, 85 and 100% of 0.8 V, rising, so each level settles from below
* The levels are evenly spaced, so the AM-AM line is fitted over the range with equal weight.
* Each level is held for 100 ns, five time constants of an 8 MHz loop, and the first for 120 ns
* after the carrier starts. Each is read in its last 8 ns.
venv env_s 0 pwl(0 0.08 {t_rf+first} 0.08 {t_rf+first+2n} 0.2 {t_rf+first+hold} 0.2
+ {t_rf+first+hold+2n} 0.32 {t_rf+first+2*hold} 0.32 {t_rf+first+2*hold+2n} 0.44
+ {t_rf+first+3*hold} 0.44 {t_rf+first+3*hold+2n} 0.56 {t_rf+first+4*hold} 0.56
+ {t_rf+first+4*hold+2n} 0.68 {t_rf+first+5*hold} 0.68 {t_rf+first+5*hold+2n} 0.8)
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
vtest test_s 0 0
vsel sel_s 0 0

.control
* window of 20 cycles that ends 1.8 ns before each step
let step = 0
let starts = vector(7)
while step < 7
  let starts[step] = t_rf + first + step*hold - 10n
  let step = step + 1
end
.include lib/grid.inc

save all
tran 1n $&t_stop $&t_rf

* supply powers and the modulator's own draw, which leaves out the feed current
let i_in = -i(vrf)
let p_vdde = -v(xpa.vdde)*i(vpa33)
let p_vpa33 = -v(vpa33)*i(vpa33)
let p_vdd33 = -v(vdd33)*i(vdd33)
let p_vdrv = -v(vdrv)*i(vdrv)
let p_vdd18 = -v(vdd18)*i(vdd18)
let p_mod_aux = v(vpa33)*(-i(vpa33) - i(l.xpa.xout.xfeed.l1))
let p_mod_loss = -(v(vpa33) - v(xpa.vdde))*i(vpa33)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata linearity.txt v(rfout) v(rfin) i_in p_vdde p_vpa33 p_vdd33 p_vdrv p_vdd18 p_mod_aux p_mod_loss v(env) v(xpa.vdde) v(xpa.xenv.fb)

shell rm -f windows.txt
let step = 0
while step < 7
  let start = starts[step]
  echo "$&step $&start" >> windows.txt
  let step = step + 1
end

* worst device voltage with the carrier on
shell tclsh $ROOT/bench/lib/stress.tcl run.sp stress.ctl stress.map
source stress.ctl
print stress_pct
echo "$&stress_worst" > stress_worst.txt
.endc
.end
