v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode class-E core} 40 -80 0 0 0.4 0.4 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=DRAIN}
C {ipin.sym} 40 30 0 0 {name=p2 lab=GSW}
C {ipin.sym} 40 240 0 0 {name=p9 lab=GSWB}
C {iopin.sym} 40 60 0 0 {name=p3 lab=VDDE}
C {opin.sym} 40 90 0 0 {name=p4 lab=VG}
C {ipin.sym} 40 120 0 0 {name=p5 lab=EN_CTRL}
C {iopin.sym} 40 150 0 0 {name=p6 lab=IB_CTRL}
C {iopin.sym} 40 180 0 0 {name=p7 lab=VDD33}
C {iopin.sym} 40 210 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M1A L=0.15 W=125 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l1 sig_type=std_logic lab=SW}
C {lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {switch quarter, 2.5 um fingers keep the gate resistance near 1 ohm a quarter} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 100 0 0 {name=M2A L=0.5 W=880 nf=110 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 70 0 1 {name=l5 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 640 100 0 0 {name=l6 sig_type=std_logic lab=VG}
C {lab_pin.sym} 680 130 0 1 {name=l7 sig_type=std_logic lab=SW}
C {lab_pin.sym} 680 100 0 1 {name=l8 sig_type=std_logic lab=SW}
T {cascode quarter, 8 um fingers keep the poly under 0.6 ohm a quarter; the model bins stop at 1 mm} 600 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 100 0 0 {name=M2B L=0.5 W=880 nf=110 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l9 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 1000 100 0 0 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1040 130 0 1 {name=l11 sig_type=std_logic lab=SW}
C {lab_pin.sym} 1040 100 0 1 {name=l12 sig_type=std_logic lab=SW}
T {cascode quarter} 960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 100 0 0 {name=MR1 L=0.5 W=304 nf=38 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1760 70 0 1 {name=l15 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1720 100 0 0 {name=l16 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1760 130 0 1 {name=l17 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 1760 100 0 1 {name=l18 sig_type=std_logic lab=VDDE}
T {replica on VDDE, 200 uA in 304 um (38 fingers of the cascode's 8 um), wide enough that the switch node stays under its rating at ff_cold} 1680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 320 0 0 {name=MR2 L=0.5 W=800 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l21 sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 320 0 0 {name=l22 sig_type=std_logic lab=VG}
C {lab_pin.sym} 320 350 0 1 {name=l23 sig_type=std_logic lab=VLIM}
C {lab_pin.sym} 320 320 0 1 {name=l24 sig_type=std_logic lab=VLIM}
T {replica on the limit level VLIM, wide so a fast VDDE rise only adds a little to its gate-source voltage} 240 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 540 0 0 {name=MP0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 510 0 1 {name=l39 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 280 540 0 0 {name=l40 sig_type=std_logic lab=IB_CTRL}
C {lab_pin.sym} 320 570 0 1 {name=l41 sig_type=std_logic lab=IB_CTRL}
C {lab_pin.sym} 320 540 0 1 {name=l42 sig_type=std_logic lab=VDD33}
T {unit 10 uA} 240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 540 0 0 {name=MP1 L=1 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 510 0 1 {name=l43 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 640 540 0 0 {name=l44 sig_type=std_logic lab=IB_CTRL}
C {lab_pin.sym} 680 570 0 1 {name=l45 sig_type=std_logic lab=VG}
C {lab_pin.sym} 680 540 0 1 {name=l46 sig_type=std_logic lab=VDD33}
T {replica current, charges the gate bypass fast} 600 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 540 0 0 {name=MP3 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1400 510 0 1 {name=l51 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 1360 540 0 0 {name=l52 sig_type=std_logic lab=IB_CTRL}
C {lab_pin.sym} 1400 570 0 1 {name=l53 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1400 540 0 1 {name=l54 sig_type=std_logic lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 540 0 0 {name=MN0 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1760 510 0 1 {name=l55 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1720 540 0 0 {name=l56 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1760 570 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 540 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 540 0 0 {name=MN1 L=1 W=1200 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 510 0 1 {name=l59 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 2080 540 0 0 {name=l60 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 2120 570 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 540 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {weak inversion, so it still sinks at VDDE 0.16 V; three times the replica current, so VDDE falls to about 10 mV with the envelope off} 2040 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 760 0 0 {name=MP4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1760 730 0 1 {name=l71 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 1720 760 0 0 {name=l72 sig_type=std_logic lab=EN_CTRL}
C {lab_pin.sym} 1760 790 0 1 {name=l73 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1760 760 0 1 {name=l74 sig_type=std_logic lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 760 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l75 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2080 760 0 0 {name=l76 sig_type=std_logic lab=EN_CTRL}
C {lab_pin.sym} 2120 790 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 760 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 980 0 0 {name=MP5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 950 0 1 {name=l79 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 280 980 0 0 {name=l80 sig_type=std_logic lab=EN_CTRL}
C {lab_pin.sym} 320 1010 0 1 {name=l81 sig_type=std_logic lab=IB_CTRL}
C {lab_pin.sym} 320 980 0 1 {name=l82 sig_type=std_logic lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 980 0 0 {name=MN3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 950 0 1 {name=l83 sig_type=std_logic lab=VG}
C {lab_pin.sym} 640 980 0 0 {name=l84 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 680 1010 0 1 {name=l85 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 680 980 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {parks the gate on VDDE, so no replica well diode conducts} 600 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 980 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 950 0 1 {name=l87 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1000 980 0 0 {name=l88 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1040 1010 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 980 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1200 0 0 {name=C5 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l101 sig_type=std_logic lab=GSWB}
C {lab_pin.sym} 660 1230 0 1 {name=l102 sig_type=std_logic lab=SW}
T {CN, cancels the gate-drain charge of M1 from the antiphase drive} 600 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 1200 0 0 {name=M2C L=0.5 W=880 nf=110 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 1 {name=l121 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 1360 1200 0 0 {name=l122 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1400 1230 0 1 {name=l123 sig_type=std_logic lab=SW}
C {lab_pin.sym} 1400 1200 0 1 {name=l124 sig_type=std_logic lab=SW}
T {cascode quarter} 1320 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 1200 0 0 {name=M2D L=0.5 W=880 nf=110 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1760 1170 0 1 {name=l125 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 1720 1200 0 0 {name=l126 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1760 1230 0 1 {name=l127 sig_type=std_logic lab=SW}
C {lab_pin.sym} 1760 1200 0 1 {name=l128 sig_type=std_logic lab=SW}
T {cascode quarter, 3.5 mm in all, wide enough that the drain phase holds from 10% to full envelope} 1680 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1640 0 0 {name=CB1 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 1610 0 1 {name=lb1a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 300 1670 0 1 {name=lb1b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1640 0 0 {name=CB2 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 660 1610 0 1 {name=lb2a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 660 1670 0 1 {name=lb2b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1640 0 0 {name=CB3 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1020 1610 0 1 {name=lb3a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 1020 1670 0 1 {name=lb3b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1640 0 0 {name=CB4 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1380 1610 0 1 {name=lb4a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 1380 1670 0 1 {name=lb4b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1640 0 0 {name=CB5 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1740 1610 0 1 {name=lb5a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 1740 1670 0 1 {name=lb5b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1640 0 0 {name=CB6 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 1610 0 1 {name=lb6a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 2100 1670 0 1 {name=lb6b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 1640 0 0 {name=CB7 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2460 1610 0 1 {name=lb7a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 2460 1670 0 1 {name=lb7b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1860 0 0 {name=CB8 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 1830 0 1 {name=lb8a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 300 1890 0 1 {name=lb8b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1860 0 0 {name=CB9 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 660 1830 0 1 {name=lb9a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 660 1890 0 1 {name=lb9b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1860 0 0 {name=CB10 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=lb10a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 1020 1890 0 1 {name=lb10b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1860 0 0 {name=CB11 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1380 1830 0 1 {name=lb11a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 1380 1890 0 1 {name=lb11b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1860 0 0 {name=CB12 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1740 1830 0 1 {name=lb12a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 1740 1890 0 1 {name=lb12b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1860 0 0 {name=CB13 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 1830 0 1 {name=lb13a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 2100 1890 0 1 {name=lb13b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 1860 0 0 {name=CB14 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2460 1830 0 1 {name=lb14a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 2460 1890 0 1 {name=lb14b sig_type=std_logic lab=VG}
T {gate bypass, 16 units of 28 x 30 um, four beside each switch quarter, 27 pF in all; the metal3 plate is on VG so the gate strap runs straight into it} 240 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2140 0 0 {name=MPB L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 2110 0 1 {name=l201 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 280 2140 0 0 {name=l202 sig_type=std_logic lab=IB_CTRL}
C {lab_pin.sym} 320 2170 0 1 {name=l203 sig_type=std_logic lab=VL1}
C {lab_pin.sym} 320 2140 0 1 {name=l204 sig_type=std_logic lab=VDD33}
T {limit level current, 50 uA} 240 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 2140 0 0 {name=MD1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 2110 0 1 {name=l205 sig_type=std_logic lab=VL1}
C {lab_pin.sym} 640 2140 0 0 {name=l206 sig_type=std_logic lab=VL1}
C {lab_pin.sym} 680 2170 0 1 {name=l207 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 680 2140 0 1 {name=l208 sig_type=std_logic lab=VMID}
T {limit level, a thick-oxide and a thin-oxide drop} 600 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2140 0 0 {name=MD2 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 2110 0 1 {name=l209 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1000 2140 0 0 {name=l210 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1040 2170 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 2140 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {thin oxide, which halves the fall of the level from cold to hot against two thick-oxide drops} 960 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 2140 0 0 {name=MDP L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1400 2110 0 1 {name=l213 sig_type=std_logic lab=VL1}
C {lab_pin.sym} 1360 2140 0 0 {name=l214 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1400 2170 0 1 {name=l215 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1400 2140 0 1 {name=l216 sig_type=std_logic lab=VDD33}
T {shifts the level down for MA, 10 uA} 1320 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 2140 0 0 {name=MNB L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1760 2110 0 1 {name=l217 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1720 2140 0 0 {name=l218 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1760 2170 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 2140 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 2140 0 0 {name=MA L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 2110 0 1 {name=l221 sig_type=std_logic lab=VLIM}
C {lab_pin.sym} 2080 2140 0 0 {name=l222 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2120 2170 0 1 {name=l223 sig_type=std_logic lab=X}
C {lab_pin.sym} 2120 2140 0 1 {name=l224 sig_type=std_logic lab=VDD33}
T {senses VLIM against the level at the density of MDP, 5 uA} 2040 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2400 0 0 {name=MNX L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l225 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 2400 0 0 {name=l226 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 320 2430 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2400 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 2400 0 0 {name=MNXD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 2370 0 1 {name=l229 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 2400 0 0 {name=l230 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 680 2430 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 2400 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {holds the shunt off while disabled} 600 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 2400 0 0 {name=MPL L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 1 {name=l233 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 1000 2400 0 0 {name=l234 sig_type=std_logic lab=IB_CTRL}
C {lab_pin.sym} 1040 2430 0 1 {name=l235 sig_type=std_logic lab=VLIM}
C {lab_pin.sym} 1040 2400 0 1 {name=l236 sig_type=std_logic lab=VDD33}
T {keeps VLIM defined while the cascode gate is below its limit, 10 uA} 960 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 2400 0 0 {name=MSH L=0.5 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 1 {name=l237 sig_type=std_logic lab=VLIM}
C {lab_pin.sym} 1360 2400 0 0 {name=l238 sig_type=std_logic lab=X}
C {lab_pin.sym} 1400 2430 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 2400 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {shunt, sinks the gate bypass charge that MR2 passes when VDDE jumps} 1320 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2400 0 0 {name=CFF W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1740 2370 0 1 {name=l241 sig_type=std_logic lab=VLIM}
C {lab_pin.sym} 1740 2430 0 1 {name=l242 sig_type=std_logic lab=X}
T {turns the shunt on within the VLIM step, ahead of the slow sense path} 1680 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 540 0 0 {name=MPVS L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 510 0 1 {name=l300 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 2380 540 0 0 {name=l301 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2420 570 0 1 {name=l302 sig_type=std_logic lab=VPV}
C {lab_pin.sym} 2420 540 0 1 {name=l303 sig_type=std_logic lab=VDD33}
T {switches the low-envelope boost off with the control circuit} 2360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2760 540 0 0 {name=MPV L=2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 510 0 1 {name=l304 sig_type=std_logic lab=VPV}
C {lab_pin.sym} 2740 540 0 0 {name=l305 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2780 570 0 1 {name=l306 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2780 540 0 1 {name=l307 sig_type=std_logic lab=VDD33}
T {low-envelope boost, a diode from VDD33 that adds replica current at low envelope and turns off as the gate nears VDD33 less a threshold, so the switch node at full envelope hardly moves} 2720 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3120 540 0 0 {name=MPV2 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3140 510 0 1 {name=l308 sig_type=std_logic lab=VPV}
C {lab_pin.sym} 3100 540 0 0 {name=l309 sig_type=std_logic lab=VG}
C {lab_pin.sym} 3140 570 0 1 {name=l310 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 3140 540 0 1 {name=l311 sig_type=std_logic lab=VDD33}
T {quarter copy of the boost current} 3080 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 760 0 0 {name=MNBS L=1 W=150 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 730 0 1 {name=l312 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 2380 760 0 0 {name=l313 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 2420 790 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 760 0 1 {name=l315 sig_type=std_logic lab=VSS}
T {sink reference, at the density of MN1} 2360 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2760 760 0 0 {name=MNS L=1 W=600 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 730 0 1 {name=l316 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 2740 760 0 0 {name=l317 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 2780 790 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 760 0 1 {name=l319 sig_type=std_logic lab=VSS}
T {returns the boost current from VDDE, so the modulator sees none of it} 2720 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2700 0 0 {name=M1B L=0.15 W=125 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2670 0 1 {name=l1bd sig_type=std_logic lab=SW}
C {lab_pin.sym} 640 2700 0 0 {name=l1bg sig_type=std_logic lab=GSW}
C {lab_pin.sym} 680 2730 0 1 {name=l1bs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 2700 0 1 {name=l1bb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2700 0 0 {name=M1C L=0.15 W=125 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 2670 0 1 {name=l1cd sig_type=std_logic lab=SW}
C {lab_pin.sym} 1000 2700 0 0 {name=l1cg sig_type=std_logic lab=GSW}
C {lab_pin.sym} 1040 2730 0 1 {name=l1cs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 2700 0 1 {name=l1cb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2700 0 0 {name=M1D L=0.15 W=125 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2670 0 1 {name=l1dd sig_type=std_logic lab=SW}
C {lab_pin.sym} 1360 2700 0 0 {name=l1dg sig_type=std_logic lab=GSW}
C {lab_pin.sym} 1400 2730 0 1 {name=l1ds sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 2700 0 1 {name=l1db sig_type=std_logic lab=VSS}
T {switch quarters, each under its own cascode quarter} 600 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 2700 0 0 {name=MR1D L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1760 2670 0 1 {name=lr1dd sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 1720 2700 0 0 {name=lr1dg sig_type=std_logic lab=VG}
C {lab_pin.sym} 1760 2730 0 1 {name=lr1ds sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 1760 2700 0 1 {name=lr1db sig_type=std_logic lab=VDDE}
T {end fingers of MR1, drawn as dummies} 1680 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 2700 0 0 {name=MR2D L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 1 {name=lr2dd sig_type=std_logic lab=VLIM}
C {lab_pin.sym} 2080 2700 0 0 {name=lr2dg sig_type=std_logic lab=VG}
C {lab_pin.sym} 2120 2730 0 1 {name=lr2ds sig_type=std_logic lab=VLIM}
C {lab_pin.sym} 2120 2700 0 1 {name=lr2db sig_type=std_logic lab=VLIM}
T {end fingers of MR2, drawn as dummies} 2040 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 1640 0 0 {name=CB15 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2820 1610 0 1 {name=lb15a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 2820 1670 0 1 {name=lb15b sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 1860 0 0 {name=CB16 W=28 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 1 {name=lb16a sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 2820 1890 0 1 {name=lb16b sig_type=std_logic lab=VG}
