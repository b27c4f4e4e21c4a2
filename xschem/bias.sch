v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -370 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=EN}
C {opin.sym} -200 -310 0 0 {name=p3 lab=IB_AMP}
C {opin.sym} -200 -280 0 0 {name=p4 lab=IB_CTRL}
C {opin.sym} -200 -250 0 0 {name=p5 lab=IB_DRV}
C {opin.sym} -200 -160 0 0 {name=p8 lab=IB_DET}
C {iopin.sym} -200 -220 0 0 {name=p6 lab=VDD18}
C {iopin.sym} -200 -190 0 0 {name=p7 lab=VSS}
T {Bias mirror} -200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=M0 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {Reference diode, L=2 for output resistance and matching, about 0.2 V overdrive at 10 uA} 280 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=M1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=IB_AMP}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VSS}
T {Outputs 1:1, thick oxide because the drains sit on 3.3 V nodes} 680 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=M2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=IB_CTRL}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l13 lab=IB_DRV}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 1420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l17 lab=VDD18}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=EN_N}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=VDD18}
T {Enable inverter, thick oxide because VDD18 reaches 1.98 V} 280 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l21 lab=EN_N}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 620 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=IBIAS}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=EN_N}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=VSS}
T {Disable clamp shorts the mirror gate, so every output is off and IBIAS returns through it} 1080 280 0 0 0.2 0.2 {}
C {capa.sym} 200 500 0 0 {name=C1 m=1 value=50f}
C {lab_pin.sym} 200 470 0 1 {name=l29 lab=IBIAS}
C {lab_pin.sym} 200 530 0 1 {name=l30 lab=VSS}
T {estimated wire load} 230 490 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=C2 m=1 value=50f}
C {lab_pin.sym} 600 470 0 1 {name=l31 lab=IB_AMP}
C {lab_pin.sym} 600 530 0 1 {name=l32 lab=VSS}
T {estimated wire load} 630 490 0 0 0.2 0.2 {}
C {capa.sym} 1000 500 0 0 {name=C3 m=1 value=50f}
C {lab_pin.sym} 1000 470 0 1 {name=l33 lab=IB_CTRL}
C {lab_pin.sym} 1000 530 0 1 {name=l34 lab=VSS}
T {estimated wire load} 1030 490 0 0 0.2 0.2 {}
C {capa.sym} 1400 500 0 0 {name=C4 m=1 value=80f}
C {lab_pin.sym} 1400 470 0 1 {name=l35 lab=IB_DRV}
C {lab_pin.sym} 1400 530 0 1 {name=l36 lab=VSS}
T {estimated wire load} 1430 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=M7 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l37 lab=IB_DET}
C {lab_pin.sym} 1780 100 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 1820 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l40 lab=VSS}
C {capa.sym} 1800 500 0 0 {name=C5 m=1 value=50f}
C {lab_pin.sym} 1800 470 0 1 {name=l41 lab=IB_DET}
C {lab_pin.sym} 1800 530 0 1 {name=l42 lab=VSS}
T {estimated wire load} 1830 490 0 0 0.2 0.2 {}
