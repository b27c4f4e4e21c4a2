* Arbrix envelope loop gain and closed-loop bandwidth
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param level=1.0 test=0
.param rf_amp={test > 0.5 ? 0 : 0.6325} t_en=20n t_rf=580n
.param t_meas={t_rf+50n} t_stop={t_meas+200n}
.csparam t_meas={t_meas}
.csparam t_stop={t_stop}
.csparam rf_amp={rf_amp}
.csparam vdde_target={1.6*level}

* Envelope at its level with 10 mV tones for the closed-loop response
* Every tone here and in the probe is an odd multiple of 5 MHz, so no sum or difference
* of two tones lands on a third, and the 200 ns window holds whole periods of each.
* Third-order products still land on other tones.
venv env_s env_1 dc {0.8*level}
venv_5 env_1 env_2 sin(0 10m 5meg)
venv_25 env_2 env_3 sin(0 10m 25meg)
venv_45 env_3 env_4 sin(0 10m 45meg)
venv_85 env_4 0 sin(0 10m 85meg)
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
vtest test_s 0 {test*vdd}
vsel sel_s 0 0

.control
* Inject 10 mV tones through the loop probe behind the RF low-pass
compose frequencies values 15e6 35e6 55e6 95e6 155e6
let points = floor(t_stop/0.25e-9) + 2
let times = vector(points)*0.25e-9
let tones = 0*times
let index = 0
while index < length(frequencies)
  let tones = tones + 10e-3*sin(2*pi*frequencies[index]*times)
  let index = index + 1
end
let wave = vector(2*points)
let index = 0
while index < points
  let wave[2*index] = times[index]
  let wave[2*index + 1] = tones[index]
  let index = index + 1
end
alter @v.xpa.xenv.vprobe[pwl] = wave

save v(xpa.xenv.fb) v(xpa.xenv.fbdiv) v(env) v(xpa.vdde)
tran 0.1n $&t_stop $&t_meas
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata envloop.txt v(xpa.xenv.fb) v(xpa.xenv.fbdiv) v(env) v(xpa.vdde)
echo "measure $&t_meas" > windows.txt
echo "carrier $&rf_amp" >> windows.txt
echo "target $&vdde_target" >> windows.txt
.endc
.end
