v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -370 0 0 {name=p1 lab=RFIN}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=EN}
C {ipin.sym} -200 -310 0 0 {name=p3 lab=IB}
C {opin.sym} -200 -280 0 0 {name=p4 lab=CARRIER}
C {iopin.sym} -200 -250 0 0 {name=p5 lab=VDD18}
C {iopin.sym} -200 -220 0 0 {name=p6 lab=VSS}
C {iopin.sym} -200 -190 0 0 {name=p7 lab=VLOG}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=VDD33}
T {Carrier detector} -200 -480 0 0 0.4 0.4 {}
T {Reference and replica} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD18}
T {Reference diode of eight 5/0.5 units, wide so IB stays near 0.48 V at ss cold and the bias mirror stays saturated} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=M2 L=0.5 W=70 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VDD18}
T {14 units, 17.5 uA into the replica} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 0 0 0 {name=M3 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l9 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 1680 0 0 0 {name=l10 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 1720 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Replica of M4, same size, so M4 idles at a fixed fraction of its current} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=R2 W=0.35 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l13 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 2200 30 0 1 {name=l14 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2180 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {About 1.4 kohm, with M15 puts VB a few mV under VREP, which keeps the ff cold trip clear of -20 dBm} 2140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 0 0 0 {name=M15 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l16 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2680 0 0 0 {name=l17 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 2720 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {Quarter of M3} 2640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l20 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3200 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {Holds VB, so R1 ends on an RF ground} 3140 50 0 0 0.2 0.2 {}
T {Rectifier} 0 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 350 0 0 {name=C2 W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 320 0 1 {name=l22 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 200 380 0 1 {name=l23 sig_type=std_logic lab=VG}
T {Coupling, about four times the gate load, so RFIN sees about 25 fF} 140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 350 0 0 {name=R1 W=0.35 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 320 0 1 {name=l24 sig_type=std_logic lab=VB}
C {lab_pin.sym} 700 380 0 1 {name=l25 sig_type=std_logic lab=VG}
C {lab_pin.sym} 680 350 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {About 5 kohm, ten times the gate reactance at 2.44 GHz, low enough that VG recovers from the Miller kick of DET in 1 ns} 640 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 350 0 0 {name=M4 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l27 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1180 350 0 0 {name=l28 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1220 380 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 350 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {Rectifier in weak inversion, W limited by the RFIN load} 1140 400 0 0 0.2 0.2 {}
T {Comparator load and hysteresis} 0 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 700 0 0 {name=M5 L=0.5 W=65 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l31 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 180 700 0 0 {name=l32 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 730 0 1 {name=l33 sig_type=std_logic lab=DET}
C {lab_pin.sym} 220 700 0 1 {name=l34 sig_type=std_logic lab=VDD18}
T {13 units, about 16 uA, sets the trip at about 1.15 times the idle rectifier current and the DET slew} 140 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 700 0 0 {name=M6 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l35 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 680 700 0 0 {name=l36 sig_type=std_logic lab=IB}
C {lab_pin.sym} 720 730 0 1 {name=l37 sig_type=std_logic lab=HYS}
C {lab_pin.sym} 720 700 0 1 {name=l38 sig_type=std_logic lab=VDD18}
T {One more unit while X is low sets the assert level} 640 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 700 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l39 sig_type=std_logic lab=HYS}
C {lab_pin.sym} 1180 700 0 0 {name=l40 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 730 0 1 {name=l41 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1220 700 0 1 {name=l42 sig_type=std_logic lab=VDD18}
T {Hysteresis switch, minimum size} 1140 750 0 0 0.2 0.2 {}
T {Output and enable} 0 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1050 0 0 {name=M8 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1020 0 1 {name=l101 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 1050 0 0 {name=l102 sig_type=std_logic lab=DET}
C {lab_pin.sym} 220 1080 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1050 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {NMOS input near the density of M3, so the trip sits near VREP at every corner and supply} 140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 1050 0 0 {name=M9 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1020 0 1 {name=l105 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 680 1050 0 0 {name=l106 sig_type=std_logic lab=IB}
C {lab_pin.sym} 720 1080 0 1 {name=l107 sig_type=std_logic lab=X}
C {lab_pin.sym} 720 1050 0 1 {name=l108 sig_type=std_logic lab=VDD18}
T {Four units, about 5 uA, pulls X up fast on assert} 640 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1050 0 0 {name=M18 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=l51 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 1180 1050 0 0 {name=l52 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 1080 0 1 {name=l53 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1220 1050 0 1 {name=l54 sig_type=std_logic lab=VDD18}
T {Skewed so Y rises as soon as X falls} 1140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1050 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1020 0 1 {name=l55 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1680 1050 0 0 {name=l56 sig_type=std_logic lab=X}
C {lab_pin.sym} 1720 1080 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1050 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {Skewed so Y rises as soon as X falls} 1640 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1050 0 0 {name=M20 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1020 0 1 {name=l59 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 2180 1050 0 0 {name=l60 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2220 1080 0 1 {name=l61 sig_type=std_logic lab=CARRIER}
C {lab_pin.sym} 2220 1050 0 1 {name=l62 sig_type=std_logic lab=VLOG}
T {On VLOG, so the logic input never sees VDD18} 2140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 1050 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 1020 0 1 {name=l63 sig_type=std_logic lab=CARRIER}
C {lab_pin.sym} 2680 1050 0 0 {name=l64 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2720 1080 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1050 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {Drives one buf_1 and 10 fF of wire} 2640 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1550 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1520 0 1 {name=l67 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 180 1550 0 0 {name=l68 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 1580 0 1 {name=l69 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 1550 0 1 {name=l70 sig_type=std_logic lab=VDD18}
T {Turns every mirror off while EN is low} 140 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 1550 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1520 0 1 {name=l71 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 680 1550 0 0 {name=l72 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 1580 0 1 {name=l73 sig_type=std_logic lab=DET}
C {lab_pin.sym} 720 1550 0 1 {name=l74 sig_type=std_logic lab=VDD18}
T {Holds DET high while EN is low} 640 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1550 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1520 0 1 {name=l75 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 1180 1550 0 0 {name=l76 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 1580 0 1 {name=l77 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 1550 0 1 {name=l78 sig_type=std_logic lab=VDD18}
T {Enable inverter, minimum size} 1140 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1550 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1520 0 1 {name=l79 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1680 1550 0 0 {name=l80 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1720 1580 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1550 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {Enable inverter, minimum size} 1640 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1550 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1520 0 1 {name=l83 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2180 1550 0 0 {name=l84 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2220 1580 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1550 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {Discharges C1 while EN is low, so M4 stops at once} 2140 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 1550 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 1520 0 1 {name=l87 sig_type=std_logic lab=X}
C {lab_pin.sym} 2680 1550 0 0 {name=l88 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2720 1580 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1550 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {Holds X low while EN is low, because M9 is off then} 2640 1600 0 0 0.2 0.2 {}
C {capa.sym} 200 1800 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 200 1770 0 1 {name=l91 sig_type=std_logic lab=IB}
C {lab_pin.sym} 200 1830 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {estimated wire load} 230 1790 0 0 0.2 0.2 {}
C {capa.sym} 1200 1800 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1200 1770 0 1 {name=l93 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1200 1830 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {estimated wire load} 1230 1790 0 0 0.2 0.2 {}
C {capa.sym} 1700 1800 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1700 1770 0 1 {name=l95 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 1700 1830 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {estimated wire load} 1730 1790 0 0 0.2 0.2 {}
T {Floor clamp, on while the carrier is asserted} 0 1930 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 2050 0 0 {name=R3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2020 0 1 {name=l109 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 200 2080 0 1 {name=l110 sig_type=std_logic lab=VC}
C {lab_pin.sym} 180 2050 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {About 330 kohm, about 5 uA into the stack from VDD33, because VC must rise above VDD18 at ss cold} 140 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 2050 0 0 {name=M22 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 2020 0 1 {name=l112 sig_type=std_logic lab=VC}
C {lab_pin.sym} 680 2050 0 0 {name=l113 sig_type=std_logic lab=VC}
C {lab_pin.sym} 720 2080 0 1 {name=l114 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 720 2050 0 1 {name=l115 sig_type=std_logic lab=VC2}
T {Replica of M23 at its clamp density, p-well on VC2} 640 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2050 0 0 {name=M24 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2020 0 1 {name=l116 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1180 2050 0 0 {name=l117 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1220 2080 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2050 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {Replica of M8 at its trip density, so the floor tracks the trip} 1140 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 2050 0 0 {name=M23 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 2020 0 1 {name=l120 sig_type=std_logic lab=CLD}
C {lab_pin.sym} 1680 2050 0 0 {name=l121 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1720 2080 0 1 {name=l122 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1720 2050 0 1 {name=l123 sig_type=std_logic lab=DET}
T {Holds DET a little under the trip, so the release starts close to it. P-well on DET} 1640 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2050 0 0 {name=M25 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2020 0 1 {name=l124 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 2180 2050 0 0 {name=l125 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2220 2080 0 1 {name=l126 sig_type=std_logic lab=CLD}
C {lab_pin.sym} 2220 2050 0 1 {name=l127 sig_type=std_logic lab=VDD18}
T {Clamp off until the carrier is asserted, so it cannot raise the trip} 2140 2100 0 0 0.2 0.2 {}
C {capa.sym} 2700 2050 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 2700 2020 0 1 {name=l128 sig_type=std_logic lab=DET}
C {lab_pin.sym} 2700 2080 0 1 {name=l129 sig_type=std_logic lab=VDD33}
T {M23 p-well to deep n-well} 2730 2040 0 0 0.2 0.2 {}
C {capa.sym} 3200 2050 0 0 {name=C8 m=1 value=5f}
C {lab_pin.sym} 3200 2020 0 1 {name=l130 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 3200 2080 0 1 {name=l131 sig_type=std_logic lab=VDD33}
T {M22 p-well to deep n-well} 3230 2040 0 0 0.2 0.2 {}
C {capa.sym} 2200 1800 0 0 {name=C9 m=1 value=10f}
C {lab_pin.sym} 2200 1770 0 1 {name=l140 sig_type=std_logic lab=CARRIER}
C {lab_pin.sym} 2200 1830 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {estimated wire load, also damps the kick from Y at ff cold} 2230 1790 0 0 0.2 0.2 {}
