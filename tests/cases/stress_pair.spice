* stress case, two rated devices and one unrated
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
r1 d s 1meg
r2 g s 1meg
r3 b s 1meg
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1
r1 d s 1meg
r2 g s 1meg
r3 b s 1meg
.ends
.subckt sky130_fd_pr__res_high_po p m b w=1 l=1
r1 p m 1k
.ends
.subckt stage drain gate mid vss
xm1 mid gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 drain bias mid mid sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ nf=1
xr1 bias vss vss sky130_fd_pr__res_high_po w=0.35 l=10
vbias bias vss 3
.ends
* thin gate to source 1.56 V (80%), thick drain to source 6.3 V (60%)
vgate gate 0 pwl(0 0 1n 1.56 2n 0)
vmid mid 0 0
vdrain drain 0 pwl(0 0 1n 6.3 2n 0)
xdut drain gate mid 0 stage
.tran 10p 2n
.control
set num_threads=1
run
shell tclsh STRESS_TCL stress_pair.spice stress_pair.ctl stress_pair.map
source stress_pair.ctl
print stress_pct stress_worst
.endc
.end
