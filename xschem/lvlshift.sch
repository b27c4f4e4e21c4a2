v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -370 0 0 {name=p1 lab=EN_MOD_L}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=EN_CTRL_L}
C {ipin.sym} -200 -310 0 0 {name=p3 lab=DUMMY_L}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=ATB_VDDE_L}
C {ipin.sym} -200 -250 0 0 {name=p5 lab=ATB_VG_L}
C {opin.sym} -200 -220 0 0 {name=p6 lab=EN_MOD}
C {opin.sym} -200 -190 0 0 {name=p7 lab=EN_CTRL}
C {opin.sym} -200 -160 0 0 {name=p8 lab=DUMMY}
C {opin.sym} -200 -130 0 0 {name=p9 lab=ATB_VDDE}
C {opin.sym} -200 -100 0 0 {name=p10 lab=ATB_VG}
C {iopin.sym} -200 -70 0 0 {name=p11 lab=VDD18}
C {iopin.sym} -200 -40 0 0 {name=p12 lab=VDD33}
C {iopin.sym} -200 -10 0 0 {name=p13 lab=VSS}
T {Level shifters and VDD18 detector} -200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd18_sense}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=VDD18}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {Sense device, L=2 sets the release near 1.2 V at every corner} 280 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 100 0 0 {name=MP0 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=VDD33}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=vdd18_sense}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VDD33}
T {Load of about 1.6 uA, long so the detector costs little} 680 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 100 0 0 {name=MP1 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=VDD33}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=vdd18_ok}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=vdd18_sense}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=VDD33}
T {Extra load while VDD18 is low gives about 0.1 V of hysteresis} 1080 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 100 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l13 lab=VDD33}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=vdd18_sense}
C {lab_pin.sym} 1420 130 0 1 {name=l15 lab=vdd18_ok}
C {lab_pin.sym} 1420 100 0 1 {name=l16 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l17 lab=vdd18_ok}
C {lab_pin.sym} 1780 100 0 0 {name=l18 lab=vdd18_sense}
C {lab_pin.sym} 1820 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 100 0 0 {name=MP3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l21 lab=VDD33}
C {lab_pin.sym} 2180 100 0 0 {name=l22 lab=vdd18_ok}
C {lab_pin.sym} 2220 130 0 1 {name=l23 lab=vdd18_low}
C {lab_pin.sym} 2220 100 0 1 {name=l24 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l25 lab=vdd18_low}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=vdd18_ok}
C {lab_pin.sym} 220 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=VSS}
C {capa.sym} 200 500 0 0 {name=C1 m=1 value=30f}
C {lab_pin.sym} 200 470 0 1 {name=l29 lab=vdd18_ok}
C {lab_pin.sym} 200 530 0 1 {name=l30 lab=VSS}
T {estimated wire load} 230 490 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=C2 m=1 value=30f}
C {lab_pin.sym} 600 470 0 1 {name=l31 lab=vdd18_low}
C {lab_pin.sym} 600 530 0 1 {name=l32 lab=VSS}
T {estimated wire load} 630 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 700 0 0 {name=MN11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l33 lab=en_mod_n}
C {lab_pin.sym} 180 700 0 0 {name=l34 lab=EN_MOD_L}
C {lab_pin.sym} 220 730 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l36 lab=VSS}
T {Pull-downs overpower the PMOS latch at 1.62 V gate drive} 280 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 700 0 0 {name=MN12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l37 lab=en_mod_p}
C {lab_pin.sym} 580 700 0 0 {name=l38 lab=VDD18}
C {lab_pin.sym} 620 730 0 1 {name=l39 lab=EN_MOD_L}
C {lab_pin.sym} 620 700 0 1 {name=l40 lab=VSS}
T {Driven at its source from the input, so no inverter on VDD18 is needed} 680 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 700 0 0 {name=MP11 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l41 lab=VDD33}
C {lab_pin.sym} 980 700 0 0 {name=l42 lab=en_mod_p}
C {lab_pin.sym} 1020 730 0 1 {name=l43 lab=en_mod_n}
C {lab_pin.sym} 1020 700 0 1 {name=l44 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 700 0 0 {name=MP12 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l45 lab=VDD33}
C {lab_pin.sym} 1380 700 0 0 {name=l46 lab=en_mod_n}
C {lab_pin.sym} 1420 730 0 1 {name=l47 lab=en_mod_p}
C {lab_pin.sym} 1420 700 0 1 {name=l48 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 700 0 0 {name=MN13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l49 lab=en_mod_p}
C {lab_pin.sym} 1780 700 0 0 {name=l50 lab=vdd18_low}
C {lab_pin.sym} 1820 730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1820 700 0 1 {name=l52 lab=VSS}
T {Reset puts the latch in the off state while VDD18 is low} 1880 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 900 0 0 {name=MP13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l53 lab=VDD33}
C {lab_pin.sym} 180 900 0 0 {name=l54 lab=en_mod_p}
C {lab_pin.sym} 220 930 0 1 {name=l55 lab=en_mod_b}
C {lab_pin.sym} 220 900 0 1 {name=l56 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 900 0 0 {name=MP14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l57 lab=VDD33}
C {lab_pin.sym} 580 900 0 0 {name=l58 lab=vdd18_ok}
C {lab_pin.sym} 620 930 0 1 {name=l59 lab=en_mod_b}
C {lab_pin.sym} 620 900 0 1 {name=l60 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 900 0 0 {name=MN14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l61 lab=en_mod_b}
C {lab_pin.sym} 980 900 0 0 {name=l62 lab=en_mod_p}
C {lab_pin.sym} 1020 930 0 1 {name=l63 lab=en_mod_s}
C {lab_pin.sym} 1020 900 0 1 {name=l64 lab=VSS}
T {The gate forces the output low whatever the latch holds} 1080 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 900 0 0 {name=MN15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l65 lab=en_mod_s}
C {lab_pin.sym} 1380 900 0 0 {name=l66 lab=vdd18_ok}
C {lab_pin.sym} 1420 930 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 900 0 0 {name=MP15 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l69 lab=VDD33}
C {lab_pin.sym} 1780 900 0 0 {name=l70 lab=en_mod_b}
C {lab_pin.sym} 1820 930 0 1 {name=l71 lab=EN_MOD}
C {lab_pin.sym} 1820 900 0 1 {name=l72 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 900 0 0 {name=MN16 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 870 0 1 {name=l73 lab=EN_MOD}
C {lab_pin.sym} 2180 900 0 0 {name=l74 lab=en_mod_b}
C {lab_pin.sym} 2220 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2220 900 0 1 {name=l76 lab=VSS}
C {capa.sym} 200 1300 0 0 {name=C3 m=1 value=50f}
C {lab_pin.sym} 200 1270 0 1 {name=l77 lab=EN_MOD_L}
C {lab_pin.sym} 200 1330 0 1 {name=l78 lab=VSS}
T {estimated wire load} 230 1290 0 0 0.2 0.2 {}
C {capa.sym} 600 1300 0 0 {name=C4 m=1 value=50f}
C {lab_pin.sym} 600 1270 0 1 {name=l79 lab=EN_MOD}
C {lab_pin.sym} 600 1330 0 1 {name=l80 lab=VSS}
T {estimated wire load} 630 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1500 0 0 {name=MN21 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l81 lab=en_ctrl_n}
C {lab_pin.sym} 180 1500 0 0 {name=l82 lab=EN_CTRL_L}
C {lab_pin.sym} 220 1530 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1500 0 0 {name=MN22 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l85 lab=en_ctrl_p}
C {lab_pin.sym} 580 1500 0 0 {name=l86 lab=VDD18}
C {lab_pin.sym} 620 1530 0 1 {name=l87 lab=EN_CTRL_L}
C {lab_pin.sym} 620 1500 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1500 0 0 {name=MP21 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l89 lab=VDD33}
C {lab_pin.sym} 980 1500 0 0 {name=l90 lab=en_ctrl_p}
C {lab_pin.sym} 1020 1530 0 1 {name=l91 lab=en_ctrl_n}
C {lab_pin.sym} 1020 1500 0 1 {name=l92 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1500 0 0 {name=MP22 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l93 lab=VDD33}
C {lab_pin.sym} 1380 1500 0 0 {name=l94 lab=en_ctrl_n}
C {lab_pin.sym} 1420 1530 0 1 {name=l95 lab=en_ctrl_p}
C {lab_pin.sym} 1420 1500 0 1 {name=l96 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1500 0 0 {name=MN23 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l97 lab=en_ctrl_p}
C {lab_pin.sym} 1780 1500 0 0 {name=l98 lab=vdd18_low}
C {lab_pin.sym} 1820 1530 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1820 1500 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1700 0 0 {name=MP23 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l101 lab=VDD33}
C {lab_pin.sym} 180 1700 0 0 {name=l102 lab=en_ctrl_p}
C {lab_pin.sym} 220 1730 0 1 {name=l103 lab=en_ctrl_b}
C {lab_pin.sym} 220 1700 0 1 {name=l104 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1700 0 0 {name=MP24 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l105 lab=VDD33}
C {lab_pin.sym} 580 1700 0 0 {name=l106 lab=vdd18_ok}
C {lab_pin.sym} 620 1730 0 1 {name=l107 lab=en_ctrl_b}
C {lab_pin.sym} 620 1700 0 1 {name=l108 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1700 0 0 {name=MN24 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=l109 lab=en_ctrl_b}
C {lab_pin.sym} 980 1700 0 0 {name=l110 lab=en_ctrl_p}
C {lab_pin.sym} 1020 1730 0 1 {name=l111 lab=en_ctrl_s}
C {lab_pin.sym} 1020 1700 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1700 0 0 {name=MN25 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l113 lab=en_ctrl_s}
C {lab_pin.sym} 1380 1700 0 0 {name=l114 lab=vdd18_ok}
C {lab_pin.sym} 1420 1730 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1420 1700 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1700 0 0 {name=MP25 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l117 lab=VDD33}
C {lab_pin.sym} 1780 1700 0 0 {name=l118 lab=en_ctrl_b}
C {lab_pin.sym} 1820 1730 0 1 {name=l119 lab=EN_CTRL}
C {lab_pin.sym} 1820 1700 0 1 {name=l120 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1700 0 0 {name=MN26 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1670 0 1 {name=l121 lab=EN_CTRL}
C {lab_pin.sym} 2180 1700 0 0 {name=l122 lab=en_ctrl_b}
C {lab_pin.sym} 2220 1730 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2220 1700 0 1 {name=l124 lab=VSS}
C {capa.sym} 200 2100 0 0 {name=C5 m=1 value=50f}
C {lab_pin.sym} 200 2070 0 1 {name=l125 lab=EN_CTRL_L}
C {lab_pin.sym} 200 2130 0 1 {name=l126 lab=VSS}
T {estimated wire load} 230 2090 0 0 0.2 0.2 {}
C {capa.sym} 600 2100 0 0 {name=C6 m=1 value=50f}
C {lab_pin.sym} 600 2070 0 1 {name=l127 lab=EN_CTRL}
C {lab_pin.sym} 600 2130 0 1 {name=l128 lab=VSS}
T {estimated wire load} 630 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2300 0 0 {name=MN31 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2270 0 1 {name=l129 lab=dummy_n}
C {lab_pin.sym} 180 2300 0 0 {name=l130 lab=DUMMY_L}
C {lab_pin.sym} 220 2330 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 220 2300 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2300 0 0 {name=MN32 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2270 0 1 {name=l133 lab=dummy_p}
C {lab_pin.sym} 580 2300 0 0 {name=l134 lab=VDD18}
C {lab_pin.sym} 620 2330 0 1 {name=l135 lab=DUMMY_L}
C {lab_pin.sym} 620 2300 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 2300 0 0 {name=MP31 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 1 {name=l137 lab=VDD33}
C {lab_pin.sym} 980 2300 0 0 {name=l138 lab=dummy_p}
C {lab_pin.sym} 1020 2330 0 1 {name=l139 lab=dummy_n}
C {lab_pin.sym} 1020 2300 0 1 {name=l140 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2300 0 0 {name=MP32 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 1 {name=l141 lab=VDD33}
C {lab_pin.sym} 1380 2300 0 0 {name=l142 lab=dummy_n}
C {lab_pin.sym} 1420 2330 0 1 {name=l143 lab=dummy_p}
C {lab_pin.sym} 1420 2300 0 1 {name=l144 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2300 0 0 {name=MN33 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 1 {name=l145 lab=dummy_p}
C {lab_pin.sym} 1780 2300 0 0 {name=l146 lab=vdd18_low}
C {lab_pin.sym} 1820 2330 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1820 2300 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2500 0 0 {name=MP33 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2470 0 1 {name=l149 lab=VDD33}
C {lab_pin.sym} 180 2500 0 0 {name=l150 lab=dummy_p}
C {lab_pin.sym} 220 2530 0 1 {name=l151 lab=dummy_b}
C {lab_pin.sym} 220 2500 0 1 {name=l152 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2500 0 0 {name=MP34 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2470 0 1 {name=l153 lab=VDD33}
C {lab_pin.sym} 580 2500 0 0 {name=l154 lab=vdd18_ok}
C {lab_pin.sym} 620 2530 0 1 {name=l155 lab=dummy_b}
C {lab_pin.sym} 620 2500 0 1 {name=l156 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2500 0 0 {name=MN34 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 2470 0 1 {name=l157 lab=dummy_b}
C {lab_pin.sym} 980 2500 0 0 {name=l158 lab=dummy_p}
C {lab_pin.sym} 1020 2530 0 1 {name=l159 lab=dummy_s}
C {lab_pin.sym} 1020 2500 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 2500 0 0 {name=MN35 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 1 {name=l161 lab=dummy_s}
C {lab_pin.sym} 1380 2500 0 0 {name=l162 lab=vdd18_ok}
C {lab_pin.sym} 1420 2530 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1420 2500 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2500 0 0 {name=MP35 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2470 0 1 {name=l165 lab=VDD33}
C {lab_pin.sym} 1780 2500 0 0 {name=l166 lab=dummy_b}
C {lab_pin.sym} 1820 2530 0 1 {name=l167 lab=DUMMY}
C {lab_pin.sym} 1820 2500 0 1 {name=l168 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 2500 0 0 {name=MN36 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2470 0 1 {name=l169 lab=DUMMY}
C {lab_pin.sym} 2180 2500 0 0 {name=l170 lab=dummy_b}
C {lab_pin.sym} 2220 2530 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2220 2500 0 1 {name=l172 lab=VSS}
C {capa.sym} 200 2900 0 0 {name=C7 m=1 value=50f}
C {lab_pin.sym} 200 2870 0 1 {name=l173 lab=DUMMY_L}
C {lab_pin.sym} 200 2930 0 1 {name=l174 lab=VSS}
T {estimated wire load} 230 2890 0 0 0.2 0.2 {}
C {capa.sym} 600 2900 0 0 {name=C8 m=1 value=50f}
C {lab_pin.sym} 600 2870 0 1 {name=l175 lab=DUMMY}
C {lab_pin.sym} 600 2930 0 1 {name=l176 lab=VSS}
T {estimated wire load} 630 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 3100 0 0 {name=MN41 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 3070 0 1 {name=l177 lab=atb_vdde_n}
C {lab_pin.sym} 180 3100 0 0 {name=l178 lab=ATB_VDDE_L}
C {lab_pin.sym} 220 3130 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 220 3100 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 3100 0 0 {name=MN42 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 3070 0 1 {name=l181 lab=atb_vdde_p}
C {lab_pin.sym} 580 3100 0 0 {name=l182 lab=VDD18}
C {lab_pin.sym} 620 3130 0 1 {name=l183 lab=ATB_VDDE_L}
C {lab_pin.sym} 620 3100 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 3100 0 0 {name=MP41 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 3070 0 1 {name=l185 lab=VDD33}
C {lab_pin.sym} 980 3100 0 0 {name=l186 lab=atb_vdde_p}
C {lab_pin.sym} 1020 3130 0 1 {name=l187 lab=atb_vdde_n}
C {lab_pin.sym} 1020 3100 0 1 {name=l188 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 3100 0 0 {name=MP42 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 3070 0 1 {name=l189 lab=VDD33}
C {lab_pin.sym} 1380 3100 0 0 {name=l190 lab=atb_vdde_n}
C {lab_pin.sym} 1420 3130 0 1 {name=l191 lab=atb_vdde_p}
C {lab_pin.sym} 1420 3100 0 1 {name=l192 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 3100 0 0 {name=MN43 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 3070 0 1 {name=l193 lab=atb_vdde_p}
C {lab_pin.sym} 1780 3100 0 0 {name=l194 lab=vdd18_low}
C {lab_pin.sym} 1820 3130 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1820 3100 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 3300 0 0 {name=MP43 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 3270 0 1 {name=l197 lab=VDD33}
C {lab_pin.sym} 180 3300 0 0 {name=l198 lab=atb_vdde_p}
C {lab_pin.sym} 220 3330 0 1 {name=l199 lab=atb_vdde_b}
C {lab_pin.sym} 220 3300 0 1 {name=l200 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 3300 0 0 {name=MP44 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 3270 0 1 {name=l201 lab=VDD33}
C {lab_pin.sym} 580 3300 0 0 {name=l202 lab=vdd18_ok}
C {lab_pin.sym} 620 3330 0 1 {name=l203 lab=atb_vdde_b}
C {lab_pin.sym} 620 3300 0 1 {name=l204 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 3300 0 0 {name=MN44 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 3270 0 1 {name=l205 lab=atb_vdde_b}
C {lab_pin.sym} 980 3300 0 0 {name=l206 lab=atb_vdde_p}
C {lab_pin.sym} 1020 3330 0 1 {name=l207 lab=atb_vdde_s}
C {lab_pin.sym} 1020 3300 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 3300 0 0 {name=MN45 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 3270 0 1 {name=l209 lab=atb_vdde_s}
C {lab_pin.sym} 1380 3300 0 0 {name=l210 lab=vdd18_ok}
C {lab_pin.sym} 1420 3330 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1420 3300 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 3300 0 0 {name=MP45 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 3270 0 1 {name=l213 lab=VDD33}
C {lab_pin.sym} 1780 3300 0 0 {name=l214 lab=atb_vdde_b}
C {lab_pin.sym} 1820 3330 0 1 {name=l215 lab=ATB_VDDE}
C {lab_pin.sym} 1820 3300 0 1 {name=l216 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 3300 0 0 {name=MN46 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 3270 0 1 {name=l217 lab=ATB_VDDE}
C {lab_pin.sym} 2180 3300 0 0 {name=l218 lab=atb_vdde_b}
C {lab_pin.sym} 2220 3330 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2220 3300 0 1 {name=l220 lab=VSS}
C {capa.sym} 200 3700 0 0 {name=C9 m=1 value=50f}
C {lab_pin.sym} 200 3670 0 1 {name=l221 lab=ATB_VDDE_L}
C {lab_pin.sym} 200 3730 0 1 {name=l222 lab=VSS}
T {estimated wire load} 230 3690 0 0 0.2 0.2 {}
C {capa.sym} 600 3700 0 0 {name=C10 m=1 value=50f}
C {lab_pin.sym} 600 3670 0 1 {name=l223 lab=ATB_VDDE}
C {lab_pin.sym} 600 3730 0 1 {name=l224 lab=VSS}
T {estimated wire load} 630 3690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 3900 0 0 {name=MN51 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 3870 0 1 {name=l225 lab=atb_vg_n}
C {lab_pin.sym} 180 3900 0 0 {name=l226 lab=ATB_VG_L}
C {lab_pin.sym} 220 3930 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 220 3900 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 3900 0 0 {name=MN52 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 3870 0 1 {name=l229 lab=atb_vg_p}
C {lab_pin.sym} 580 3900 0 0 {name=l230 lab=VDD18}
C {lab_pin.sym} 620 3930 0 1 {name=l231 lab=ATB_VG_L}
C {lab_pin.sym} 620 3900 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 3900 0 0 {name=MP51 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 3870 0 1 {name=l233 lab=VDD33}
C {lab_pin.sym} 980 3900 0 0 {name=l234 lab=atb_vg_p}
C {lab_pin.sym} 1020 3930 0 1 {name=l235 lab=atb_vg_n}
C {lab_pin.sym} 1020 3900 0 1 {name=l236 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 3900 0 0 {name=MP52 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 3870 0 1 {name=l237 lab=VDD33}
C {lab_pin.sym} 1380 3900 0 0 {name=l238 lab=atb_vg_n}
C {lab_pin.sym} 1420 3930 0 1 {name=l239 lab=atb_vg_p}
C {lab_pin.sym} 1420 3900 0 1 {name=l240 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 3900 0 0 {name=MN53 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 3870 0 1 {name=l241 lab=atb_vg_p}
C {lab_pin.sym} 1780 3900 0 0 {name=l242 lab=vdd18_low}
C {lab_pin.sym} 1820 3930 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 1820 3900 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 4100 0 0 {name=MP53 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 4070 0 1 {name=l245 lab=VDD33}
C {lab_pin.sym} 180 4100 0 0 {name=l246 lab=atb_vg_p}
C {lab_pin.sym} 220 4130 0 1 {name=l247 lab=atb_vg_b}
C {lab_pin.sym} 220 4100 0 1 {name=l248 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 4100 0 0 {name=MP54 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 4070 0 1 {name=l249 lab=VDD33}
C {lab_pin.sym} 580 4100 0 0 {name=l250 lab=vdd18_ok}
C {lab_pin.sym} 620 4130 0 1 {name=l251 lab=atb_vg_b}
C {lab_pin.sym} 620 4100 0 1 {name=l252 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 4100 0 0 {name=MN54 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 4070 0 1 {name=l253 lab=atb_vg_b}
C {lab_pin.sym} 980 4100 0 0 {name=l254 lab=atb_vg_p}
C {lab_pin.sym} 1020 4130 0 1 {name=l255 lab=atb_vg_s}
C {lab_pin.sym} 1020 4100 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 4100 0 0 {name=MN55 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 4070 0 1 {name=l257 lab=atb_vg_s}
C {lab_pin.sym} 1380 4100 0 0 {name=l258 lab=vdd18_ok}
C {lab_pin.sym} 1420 4130 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1420 4100 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 4100 0 0 {name=MP55 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 4070 0 1 {name=l261 lab=VDD33}
C {lab_pin.sym} 1780 4100 0 0 {name=l262 lab=atb_vg_b}
C {lab_pin.sym} 1820 4130 0 1 {name=l263 lab=ATB_VG}
C {lab_pin.sym} 1820 4100 0 1 {name=l264 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 4100 0 0 {name=MN56 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 4070 0 1 {name=l265 lab=ATB_VG}
C {lab_pin.sym} 2180 4100 0 0 {name=l266 lab=atb_vg_b}
C {lab_pin.sym} 2220 4130 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 2220 4100 0 1 {name=l268 lab=VSS}
C {capa.sym} 200 4500 0 0 {name=C11 m=1 value=50f}
C {lab_pin.sym} 200 4470 0 1 {name=l269 lab=ATB_VG_L}
C {lab_pin.sym} 200 4530 0 1 {name=l270 lab=VSS}
T {estimated wire load} 230 4490 0 0 0.2 0.2 {}
C {capa.sym} 600 4500 0 0 {name=C12 m=1 value=50f}
C {lab_pin.sym} 600 4470 0 1 {name=l271 lab=ATB_VG}
C {lab_pin.sym} 600 4530 0 1 {name=l272 lab=VSS}
T {estimated wire load} 630 4490 0 0 0.2 0.2 {}
