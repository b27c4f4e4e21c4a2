v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -370 0 0 {name=p1 lab=EN}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=TEST}
C {ipin.sym} -200 -310 0 0 {name=p3 lab=SEL}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=CLK}
C {ipin.sym} -200 -250 0 0 {name=p5 lab=RST_N}
C {opin.sym} -200 -220 0 0 {name=p6 lab=EN_L}
C {opin.sym} -200 -190 0 0 {name=p7 lab=TEST_L}
C {opin.sym} -200 -160 0 0 {name=p8 lab=SEL_L}
C {opin.sym} -200 -130 0 0 {name=p9 lab=CLK_L}
C {opin.sym} -200 -100 0 0 {name=p10 lab=RST_N_L}
C {opin.sym} -200 -70 0 0 {name=p11 lab=VLOG}
C {iopin.sym} -200 -40 0 0 {name=p12 lab=VDD18}
C {iopin.sym} -200 -10 0 0 {name=p13 lab=VDD33}
C {iopin.sym} -200 20 0 0 {name=p14 lab=VSS}
T {Logic rail and pin receivers} -200 -480 0 0 0.2 0.2 {}
T {Reference} 0 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=RREF W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l1 lab=VDD33}
C {lab_pin.sym} 200 130 0 1 {name=l2 lab=VGATE}
C {lab_pin.sym} 180 100 0 0 {name=l3 lab=VSS}
T {About 70 kohm, so about 12 uA through the stack at tt} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=MR L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l4 lab=VGATE}
C {lab_pin.sym} 680 100 0 0 {name=l5 lab=VGATE}
C {lab_pin.sym} 720 130 0 1 {name=l6 lab=VREF}
C {lab_pin.sym} 720 100 0 1 {name=l7 lab=VREF}
T {Replica of MF at half its width and current, p-well on VREF} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MD1 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l8 lab=VREF}
C {lab_pin.sym} 1180 100 0 0 {name=l9 lab=VREF}
C {lab_pin.sym} 1220 130 0 1 {name=l10 lab=VMID}
C {lab_pin.sym} 1220 100 0 1 {name=l11 lab=VMID}
T {Near weak inversion, about 0.85 V at tt and 0.91 V at ff cold} 1140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 100 0 0 {name=MD2 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l12 lab=VMID}
C {lab_pin.sym} 1680 100 0 0 {name=l13 lab=VMID}
C {lab_pin.sym} 1720 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 100 0 0 {name=CG W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 1 {name=l16 lab=VGATE}
C {lab_pin.sym} 2200 130 0 1 {name=l17 lab=VSS}
T {Holds the follower gate against VDD33 steps and the Miller kick from VLOG} 2140 150 0 0 0.2 0.2 {}
T {Follower} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 450 0 0 {name=MF L=1 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l18 lab=VDD18}
C {lab_pin.sym} 180 450 0 0 {name=l19 lab=VGATE}
C {lab_pin.sym} 220 480 0 1 {name=l20 lab=VLOG}
C {lab_pin.sym} 220 450 0 1 {name=l21 lab=VLOG}
T {Follower in isolated p-well, body on VLOG, so VLOG sits two diode drops up} 140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 450 0 0 {name=MB L=1 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l22 lab=VLOG}
C {lab_pin.sym} 680 450 0 0 {name=l23 lab=VMID}
C {lab_pin.sym} 720 480 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 720 450 0 1 {name=l25 lab=VSS}
T {Bleed of twice the stack current keeps MF at the replica density} 640 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 450 0 0 {name=CL1 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 420 0 1 {name=l26 lab=VLOG}
C {lab_pin.sym} 1200 480 0 1 {name=l27 lab=VSS}
T {Reservoir of about 15 pF with CL2 and CL3, so a burst of logic edges costs about 25 mV} 1140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 450 0 0 {name=CL2 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 420 0 1 {name=l28 lab=VLOG}
C {lab_pin.sym} 1700 480 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 450 0 0 {name=CL3 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 420 0 1 {name=l30 lab=VLOG}
C {lab_pin.sym} 2200 480 0 1 {name=l31 lab=VSS}
C {capa.sym} 200 800 0 0 {name=CW1 m=1 value=45f}
C {lab_pin.sym} 200 770 0 1 {name=l32 lab=VLOG}
C {lab_pin.sym} 200 830 0 1 {name=l33 lab=VDD33}
T {MF p-well to deep n-well, about 200 um2} 140 850 0 0 0.2 0.2 {}
C {capa.sym} 700 800 0 0 {name=CW2 m=1 value=30f}
C {lab_pin.sym} 700 770 0 1 {name=l34 lab=VREF}
C {lab_pin.sym} 700 830 0 1 {name=l35 lab=VDD33}
T {MR p-well to deep n-well} 640 850 0 0 0.2 0.2 {}
C {capa.sym} 1200 800 0 0 {name=CW3 m=1 value=30f}
C {lab_pin.sym} 1200 770 0 1 {name=l36 lab=VMID}
C {lab_pin.sym} 1200 830 0 1 {name=l37 lab=VDD33}
T {MD1 p-well to deep n-well} 1140 850 0 0 0.2 0.2 {}
C {capa.sym} 1700 800 0 0 {name=CW4 m=1 value=150f}
C {lab_pin.sym} 1700 770 0 1 {name=l38 lab=VDD33}
C {lab_pin.sym} 1700 830 0 1 {name=l39 lab=VSS}
T {Deep n-well tub to substrate} 1640 850 0 0 0.2 0.2 {}
C {capa.sym} 2200 800 0 0 {name=CW5 m=1 value=100f}
C {lab_pin.sym} 2200 770 0 1 {name=l40 lab=VLOG}
C {lab_pin.sym} 2200 830 0 1 {name=l41 lab=VSS}
T {estimated wire load} 2140 850 0 0 0.2 0.2 {}
C {capa.sym} 200 1150 0 0 {name=CW6 m=1 value=10f}
C {lab_pin.sym} 200 1120 0 1 {name=l42 lab=VGATE}
C {lab_pin.sym} 200 1180 0 1 {name=l43 lab=VSS}
T {estimated wire load} 140 1200 0 0 0.2 0.2 {}
T {Receivers on VLOG} 0 1370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1500 0 0 {name=MP11 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l44 lab=VLOG}
C {lab_pin.sym} 180 1500 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 220 1530 0 1 {name=l46 lab=en_b}
C {lab_pin.sym} 220 1500 0 1 {name=l47 lab=VLOG}
T {Weak first stage, so its fast edge cannot kick the output below VSS through the second stage} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1500 0 0 {name=MN11 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l48 lab=en_b}
C {lab_pin.sym} 680 1500 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 720 1530 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 720 1500 0 1 {name=l51 lab=VSS}
T {Thick gates take the pin at up to 1.98 V} 640 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1500 0 0 {name=MP12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l52 lab=VLOG}
C {lab_pin.sym} 1180 1500 0 0 {name=l53 lab=en_b}
C {lab_pin.sym} 1220 1530 0 1 {name=l54 lab=EN_L}
C {lab_pin.sym} 1220 1500 0 1 {name=l55 lab=VLOG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1500 0 0 {name=MN12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1470 0 1 {name=l56 lab=EN_L}
C {lab_pin.sym} 1680 1500 0 0 {name=l57 lab=en_b}
C {lab_pin.sym} 1720 1530 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1720 1500 0 1 {name=l59 lab=VSS}
C {capa.sym} 2200 1500 0 0 {name=C1 m=1 value=30f}
C {lab_pin.sym} 2200 1470 0 1 {name=l60 lab=EN_L}
C {lab_pin.sym} 2200 1530 0 1 {name=l61 lab=VSS}
T {estimated wire load} 2140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1850 0 0 {name=MP21 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1820 0 1 {name=l62 lab=VLOG}
C {lab_pin.sym} 180 1850 0 0 {name=l63 lab=TEST}
C {lab_pin.sym} 220 1880 0 1 {name=l64 lab=test_b}
C {lab_pin.sym} 220 1850 0 1 {name=l65 lab=VLOG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1850 0 0 {name=MN21 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1820 0 1 {name=l66 lab=test_b}
C {lab_pin.sym} 680 1850 0 0 {name=l67 lab=TEST}
C {lab_pin.sym} 720 1880 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 720 1850 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1850 0 0 {name=MP22 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 1 {name=l70 lab=VLOG}
C {lab_pin.sym} 1180 1850 0 0 {name=l71 lab=test_b}
C {lab_pin.sym} 1220 1880 0 1 {name=l72 lab=TEST_L}
C {lab_pin.sym} 1220 1850 0 1 {name=l73 lab=VLOG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1850 0 0 {name=MN22 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1820 0 1 {name=l74 lab=TEST_L}
C {lab_pin.sym} 1680 1850 0 0 {name=l75 lab=test_b}
C {lab_pin.sym} 1720 1880 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1720 1850 0 1 {name=l77 lab=VSS}
C {capa.sym} 2200 1850 0 0 {name=C2 m=1 value=30f}
C {lab_pin.sym} 2200 1820 0 1 {name=l78 lab=TEST_L}
C {lab_pin.sym} 2200 1880 0 1 {name=l79 lab=VSS}
T {estimated wire load} 2140 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2200 0 0 {name=MP31 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l80 lab=VLOG}
C {lab_pin.sym} 180 2200 0 0 {name=l81 lab=SEL}
C {lab_pin.sym} 220 2230 0 1 {name=l82 lab=sel_b}
C {lab_pin.sym} 220 2200 0 1 {name=l83 lab=VLOG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 2200 0 0 {name=MN31 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 2170 0 1 {name=l84 lab=sel_b}
C {lab_pin.sym} 680 2200 0 0 {name=l85 lab=SEL}
C {lab_pin.sym} 720 2230 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 720 2200 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2200 0 0 {name=MP32 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l88 lab=VLOG}
C {lab_pin.sym} 1180 2200 0 0 {name=l89 lab=sel_b}
C {lab_pin.sym} 1220 2230 0 1 {name=l90 lab=SEL_L}
C {lab_pin.sym} 1220 2200 0 1 {name=l91 lab=VLOG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 2200 0 0 {name=MN32 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 2170 0 1 {name=l92 lab=SEL_L}
C {lab_pin.sym} 1680 2200 0 0 {name=l93 lab=sel_b}
C {lab_pin.sym} 1720 2230 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1720 2200 0 1 {name=l95 lab=VSS}
C {capa.sym} 2200 2200 0 0 {name=C3 m=1 value=30f}
C {lab_pin.sym} 2200 2170 0 1 {name=l96 lab=SEL_L}
C {lab_pin.sym} 2200 2230 0 1 {name=l97 lab=VSS}
T {estimated wire load} 2140 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2550 0 0 {name=MP41 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2520 0 1 {name=l98 lab=VLOG}
C {lab_pin.sym} 180 2550 0 0 {name=l99 lab=CLK}
C {lab_pin.sym} 220 2580 0 1 {name=l100 lab=clk_b}
C {lab_pin.sym} 220 2550 0 1 {name=l101 lab=VLOG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 2550 0 0 {name=MN41 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 2520 0 1 {name=l102 lab=clk_b}
C {lab_pin.sym} 680 2550 0 0 {name=l103 lab=CLK}
C {lab_pin.sym} 720 2580 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 720 2550 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2550 0 0 {name=MP42 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2520 0 1 {name=l106 lab=VLOG}
C {lab_pin.sym} 1180 2550 0 0 {name=l107 lab=clk_b}
C {lab_pin.sym} 1220 2580 0 1 {name=l108 lab=CLK_L}
C {lab_pin.sym} 1220 2550 0 1 {name=l109 lab=VLOG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 2550 0 0 {name=MN42 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 2520 0 1 {name=l110 lab=CLK_L}
C {lab_pin.sym} 1680 2550 0 0 {name=l111 lab=clk_b}
C {lab_pin.sym} 1720 2580 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1720 2550 0 1 {name=l113 lab=VSS}
C {capa.sym} 2200 2550 0 0 {name=C4 m=1 value=30f}
C {lab_pin.sym} 2200 2520 0 1 {name=l114 lab=CLK_L}
C {lab_pin.sym} 2200 2580 0 1 {name=l115 lab=VSS}
T {estimated wire load} 2140 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2900 0 0 {name=MP51 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2870 0 1 {name=l116 lab=VLOG}
C {lab_pin.sym} 180 2900 0 0 {name=l117 lab=RST_N}
C {lab_pin.sym} 220 2930 0 1 {name=l118 lab=rst_n_b}
C {lab_pin.sym} 220 2900 0 1 {name=l119 lab=VLOG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 2900 0 0 {name=MN51 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 2870 0 1 {name=l120 lab=rst_n_b}
C {lab_pin.sym} 680 2900 0 0 {name=l121 lab=RST_N}
C {lab_pin.sym} 720 2930 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 720 2900 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2900 0 0 {name=MP52 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2870 0 1 {name=l124 lab=VLOG}
C {lab_pin.sym} 1180 2900 0 0 {name=l125 lab=rst_n_b}
C {lab_pin.sym} 1220 2930 0 1 {name=l126 lab=RST_N_L}
C {lab_pin.sym} 1220 2900 0 1 {name=l127 lab=VLOG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 2900 0 0 {name=MN52 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 2870 0 1 {name=l128 lab=RST_N_L}
C {lab_pin.sym} 1680 2900 0 0 {name=l129 lab=rst_n_b}
C {lab_pin.sym} 1720 2930 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1720 2900 0 1 {name=l131 lab=VSS}
C {capa.sym} 2200 2900 0 0 {name=C5 m=1 value=30f}
C {lab_pin.sym} 2200 2870 0 1 {name=l132 lab=RST_N_L}
C {lab_pin.sym} 2200 2930 0 1 {name=l133 lab=VSS}
T {estimated wire load} 2140 2950 0 0 0.2 0.2 {}
