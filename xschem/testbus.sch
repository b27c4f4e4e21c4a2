v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -370 0 0 {name=p1 lab=VDDE}
C {iopin.sym} -200 -340 0 0 {name=p2 lab=VG}
C {iopin.sym} -200 -310 0 0 {name=p3 lab=ATB}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=SEL_VDDE}
C {ipin.sym} -200 -250 0 0 {name=p5 lab=SEL_VG}
C {iopin.sym} -200 -220 0 0 {name=p6 lab=VDD33}
C {iopin.sym} -200 -190 0 0 {name=p7 lab=VSS}
T {Analog test bus} -200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MN11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDDE}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=SEL_VDDE}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=ATB}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {Pass gate of some kilohms against the 10 Mohm tester load, small to keep leakage low} 280 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 100 0 0 {name=MP11 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=VDDE}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=sel_vdde_n}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=ATB}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VDD33}
T {The PMOS carries the high readings where the NMOS runs out of gate drive} 680 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 100 0 0 {name=MP12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=VDD33}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=SEL_VDDE}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=sel_vdde_n}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=MN12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l13 lab=sel_vdde_n}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=SEL_VDDE}
C {lab_pin.sym} 1420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MN21 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l17 lab=VG}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=SEL_VG}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=ATB}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=MP21 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l21 lab=VG}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=sel_vg_n}
C {lab_pin.sym} 620 330 0 1 {name=l23 lab=ATB}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 300 0 0 {name=MP22 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=VDD33}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=SEL_VG}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=sel_vg_n}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=MN22 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l29 lab=sel_vg_n}
C {lab_pin.sym} 1380 300 0 0 {name=l30 lab=SEL_VG}
C {lab_pin.sym} 1420 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l32 lab=VSS}
C {capa.sym} 200 500 0 0 {name=C1 m=1 value=200f}
C {lab_pin.sym} 200 470 0 1 {name=l33 lab=ATB}
C {lab_pin.sym} 200 530 0 1 {name=l34 lab=VSS}
T {estimated wire load} 230 490 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 600 470 0 1 {name=l35 lab=VDDE}
C {lab_pin.sym} 600 530 0 1 {name=l36 lab=VSS}
T {estimated wire load} 630 490 0 0 0.2 0.2 {}
C {capa.sym} 1000 500 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 1000 470 0 1 {name=l37 lab=VG}
C {lab_pin.sym} 1000 530 0 1 {name=l38 lab=VSS}
T {estimated wire load} 1030 490 0 0 0.2 0.2 {}
