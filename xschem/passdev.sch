v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=GATE}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VDDE}
C {opin.sym} -400 -510 0 0 {name=p3 lab=FB}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=DUMMY}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=VPA33}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=VSS}
T {Pass device and divider} -400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP L=0.5 W=1000 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=VDDE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VPA33}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VPA33}
T {Carries 55 mA at ss 85 C with VDDE 1.6 V and VPA33 2.97 V, 0.45 V above its saturation voltage} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPU L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=GATE}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=VPA33}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VPA33}
T {Holds the pass gate at VPA33 while EN is low or VDD33 is absent} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MIP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=ENB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=VPA33}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VPA33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 150 0 0 {name=MIN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l13 lab=ENB}
C {lab_pin.sym} 580 150 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 620 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MSK L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=VDDE}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=VSS}
T {Discharges VDDE while EN is low} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RT W=2 L=49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l21 lab=VDDE}
C {lab_pin.sym} 0 330 0 1 {name=l22 lab=DIV}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=VSS}
T {Divider draws 100 uA at 1.6 V, W=2 L=49 for about 0.15% ratio sigma} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=RB W=2 L=49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 420 0 1 {name=l24 lab=DIV}
C {lab_pin.sym} 0 480 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -20 450 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CT model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l27 lab=VDDE}
C {lab_pin.sym} 300 330 0 1 {name=l28 lab=DIV}
T {CT equals CB plus the filter and amplifier input, so the ratio stays flat} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 450 0 0 {name=CB model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 420 0 1 {name=l29 lab=DIV}
C {lab_pin.sym} 300 480 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RD W=62 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 1 {name=l31 lab=VDDE}
C {lab_pin.sym} 600 330 0 1 {name=l32 lab=DL}
C {lab_pin.sym} 580 300 0 0 {name=l33 lab=VSS}
T {Dummy load, about 35 ohm with the switch, near the DC resistance of the class-E stage} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 450 0 0 {name=MDS L=0.5 W=280 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l34 lab=DL}
C {lab_pin.sym} 580 450 0 0 {name=l35 lab=DG}
C {lab_pin.sym} 620 480 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l37 lab=VSS}
C {capa.sym} 0 650 0 0 {name=CW1 m=1 value=100f}
C {lab_pin.sym} 0 620 0 1 {name=l38 lab=GATE}
C {lab_pin.sym} 0 680 0 1 {name=l39 lab=VSS}
T {estimated wire load} 60 630 0 0 0.2 0.2 {}
C {capa.sym} 300 650 0 0 {name=CW2 m=1 value=200f}
C {lab_pin.sym} 300 620 0 1 {name=l40 lab=VDDE}
C {lab_pin.sym} 300 680 0 1 {name=l41 lab=VSS}
T {estimated wire load} 360 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 850 0 0 {name=RF W=5.73 L=0.54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 820 0 1 {name=l42 lab=DIV}
C {lab_pin.sym} 0 880 0 1 {name=l43 lab=FB}
C {lab_pin.sym} -20 850 0 0 {name=l44 lab=VSS}
T {RF low-pass into FB, two of about 100 ohm, pole near 330 MHz with CF and the amplifier input} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 850 0 0 {name=CF model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 820 0 1 {name=l45 lab=FB}
C {lab_pin.sym} 300 880 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 850 0 0 {name=CM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 820 0 1 {name=l47 lab=VDDE}
C {lab_pin.sym} 600 880 0 1 {name=l48 lab=CMZ}
T {Miller capacitor around the pass device, sets the crossing with the amplifier gm} 660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CT2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l49 lab=VDDE}
C {lab_pin.sym} 900 330 0 1 {name=l50 lab=DIV}
C {sky130_fd_pr/res_high_po.sym} 900 450 0 0 {name=RF2 W=5.73 L=0.54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 420 0 1 {name=l51 lab=DIV}
C {lab_pin.sym} 900 480 0 1 {name=l52 lab=FB}
C {lab_pin.sym} 880 450 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CB2 model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l54 lab=DIV}
C {lab_pin.sym} 900 630 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 850 0 0 {name=RM W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 820 0 1 {name=l56 lab=CMZ}
C {lab_pin.sym} 900 880 0 1 {name=l57 lab=GATE}
C {lab_pin.sym} 880 850 0 0 {name=l58 lab=VSS}
T {About 2.5 kohm, its zero offsets the VDDE pole and keeps the carrier off the gate} 960 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RDR W=1 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 1 {name=l59 lab=DUMMY}
C {lab_pin.sym} 1200 330 0 1 {name=l60 lab=DG}
C {lab_pin.sym} 1180 300 0 0 {name=l61 lab=VSS}
T {About 22 kohm into CDR and the MDS gate, so the dummy load goes out over about 50 ns} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 450 0 0 {name=CDR model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 420 0 1 {name=l62 lab=DG}
C {lab_pin.sym} 1200 480 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 300 0 0 {name=MIVP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l64 lab=VPA33}
C {lab_pin.sym} 1480 300 0 0 {name=l65 lab=DUMMY}
C {lab_pin.sym} 1520 330 0 1 {name=l66 lab=DUMB}
C {lab_pin.sym} 1520 300 0 1 {name=l67 lab=VPA33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 450 0 0 {name=MIVN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=l68 lab=DUMB}
C {lab_pin.sym} 1480 450 0 0 {name=l69 lab=DUMMY}
C {lab_pin.sym} 1520 480 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1520 450 0 1 {name=l71 lab=VSS}
T {Inverts DUMMY for the fast pull-up} 1560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 300 0 0 {name=MPF L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l72 lab=VPA33}
C {lab_pin.sym} 1780 300 0 0 {name=l73 lab=DUMB}
C {lab_pin.sym} 1820 330 0 1 {name=l74 lab=DG}
C {lab_pin.sym} 1820 300 0 1 {name=l75 lab=VPA33}
T {Turns the dummy load on within 2 to 4 ns, about as fast as the switch-gate clamp stops the stage over the corners, while RDR still lets it go out slowly} 1860 280 0 0 0.2 0.2 {}
C {capa.sym} 1500 650 0 0 {name=CW3 m=1 value=10f}
C {lab_pin.sym} 1500 620 0 1 {name=l76 lab=DUMB}
C {lab_pin.sym} 1500 680 0 1 {name=l77 lab=VSS}
T {estimated wire load} 1560 630 0 0 0.2 0.2 {}
