* Arbrix envelope loop gain and closed-loop bandwidth
.include ../spice/arbrix_pa.spice
.include fixture.spice

.param level=1.0 test=0
.param rf_amp={test > 0.5 ? 0 : 0.6325} t_en=20n t_rf=580n
.param t_meas={t_rf+50n} t_stop={t_meas+200n}
.csparam t_meas={t_meas}
.csparam t_stop={t_stop}

* envelope at its level with 2 mV tones for the closed-loop response
venv env_s env_1 dc {0.8*level}
venv_5 env_1 env_2 sin(0 2m 5meg)
venv_20 env_2 env_3 sin(0 2m 20meg)
venv_30 env_3 env_4 sin(0 2m 30meg)
venv_40 env_4 env_5 sin(0 2m 40meg)
venv_50 env_5 env_6 sin(0 2m 50meg)
venv_60 env_6 env_7 sin(0 2m 60meg)
venv_80 env_7 env_8 sin(0 2m 80meg)
venv_100 env_8 0 sin(0 2m 100meg)
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
vtest test_s 0 {test*vdd}
vsel sel_s 0 0

.control
* inject 1 mV tones in the feedback path through the loop probe
compose frequencies values 10e6 15e6 25e6 35e6 45e6 55e6 65e6 75e6 90e6 110e6 140e6
let points = floor(t_stop/0.25e-9) + 2
let times = vector(points)*0.25e-9
let tones = 0*times
let index = 0
while index < length(frequencies)
  let tones = tones + 1e-3*sin(2*pi*frequencies[index]*times)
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
wrdata envloop.txt v(xpa.xenv.fb) v(xpa.xenv.fbdiv) v(env) v(xpa.vdde)
echo "measure $&t_meas" > windows.txt
.endc
.end
