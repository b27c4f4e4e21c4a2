v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=ENV}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=FB}
C {opin.sym} -400 -510 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=IB}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=VDD33}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=VPA33}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=VSS}
T {Error amplifier} -400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MEP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD33}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=MEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MB0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l9 lab=IB}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=VDD33}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VDD33}
T {Diode for the 10 uA sink, L=2 for mirror accuracy} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 150 0 0 {name=MBS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 180 0 1 {name=l13 lab=IB}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 320 120 0 1 {name=l15 lab=VDD33}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MT L=2 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=VDD33}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VDD33}
T {Tail, 6 x IB = 60 uA} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 150 0 0 {name=MTC L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=l21 lab=TAILC}
C {lab_pin.sym} 580 150 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 620 120 0 1 {name=l23 lab=VDD33}
C {lab_pin.sym} 620 150 0 1 {name=l24 lab=VDD33}
T {Clamp tail, 20 uA} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=MR L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l25 lab=VREF}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 620 270 0 1 {name=l27 lab=VDD33}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=VDD33}
T {Clamp level current, 10 uA} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 450 0 0 {name=MF L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 480 0 1 {name=l29 lab=NB}
C {lab_pin.sym} 580 450 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 620 420 0 1 {name=l31 lab=VDD33}
C {lab_pin.sym} 620 450 0 1 {name=l32 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 450 0 0 {name=MNB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l33 lab=NB}
C {lab_pin.sym} 880 450 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 920 480 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 920 450 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=MNS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l37 lab=NB}
C {lab_pin.sym} 880 600 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 920 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l40 lab=VSS}
T {Removes the output stage bias while EN is low} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MNP L=2 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l41 lab=PBP}
C {lab_pin.sym} 1180 800 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 1220 830 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l44 lab=VSS}
T {Output stage bias, 30 x IB = 300 uA} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 800 0 0 {name=MD L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l45 lab=PBP}
C {lab_pin.sym} 1480 800 0 0 {name=l46 lab=PBP}
C {lab_pin.sym} 1520 770 0 1 {name=l47 lab=VPA33}
C {lab_pin.sym} 1520 800 0 1 {name=l48 lab=VPA33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 800 0 0 {name=MYS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l49 lab=PBP}
C {lab_pin.sym} 1780 800 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 1820 770 0 1 {name=l51 lab=VPA33}
C {lab_pin.sym} 1820 800 0 1 {name=l52 lab=VPA33}
T {Turns MO off while EN is low or VDD33 is absent} 1860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 450 0 0 {name=RC W=1 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 420 0 1 {name=l53 lab=VREF}
C {lab_pin.sym} 300 480 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 280 450 0 0 {name=l55 lab=VSS}
T {IB times RC sets the clamp level near 0.84 V, 20 mV above full scale plus mismatch margin} 360 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 650 0 0 {name=CR model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 620 0 1 {name=l56 lab=VREF}
C {lab_pin.sym} 300 680 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M1 L=4 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l58 lab=N1}
C {lab_pin.sym} 1180 0 0 0 {name=l59 lab=ENV}
C {lab_pin.sym} 1220 -30 0 1 {name=l60 lab=TAIL}
C {lab_pin.sym} 1220 0 0 1 {name=l61 lab=VDD33}
T {1600 um2 a device for 0.45 mV offset sigma, n-well on VDD33 so body effect leaves headroom for M3 at ENV 0.08 V} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M2 L=4 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l62 lab=X}
C {lab_pin.sym} 1480 0 0 0 {name=l63 lab=FB}
C {lab_pin.sym} 1520 -30 0 1 {name=l64 lab=TAIL}
C {lab_pin.sym} 1520 0 0 1 {name=l65 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=M3 L=8 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l66 lab=N1}
C {lab_pin.sym} 1180 200 0 0 {name=l67 lab=N1}
C {lab_pin.sym} 1220 230 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l69 lab=VSS}
T {320 um2 at 0.45 of the pair gm keeps the mirror share of offset near 0.3 mV} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 200 0 0 {name=M4 L=8 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l70 lab=X}
C {lab_pin.sym} 1480 200 0 0 {name=l71 lab=N1}
C {lab_pin.sym} 1520 230 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=MXS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l74 lab=X}
C {lab_pin.sym} 1780 200 0 0 {name=l75 lab=ENB}
C {lab_pin.sym} 1820 230 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=M1C L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l78 lab=N1C}
C {lab_pin.sym} 1180 400 0 0 {name=l79 lab=VREF}
C {lab_pin.sym} 1220 370 0 1 {name=l80 lab=TAILC}
C {lab_pin.sym} 1220 400 0 1 {name=l81 lab=VDD33}
T {Clamp amplifier, its offset only moves the clamp level} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=M2C L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l82 lab=XC}
C {lab_pin.sym} 1480 400 0 0 {name=l83 lab=FB}
C {lab_pin.sym} 1520 370 0 1 {name=l84 lab=TAILC}
C {lab_pin.sym} 1520 400 0 1 {name=l85 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=M3C L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l86 lab=N1C}
C {lab_pin.sym} 1180 600 0 0 {name=l87 lab=N1C}
C {lab_pin.sym} 1220 630 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=M4C L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l90 lab=XC}
C {lab_pin.sym} 1480 600 0 0 {name=l91 lab=N1C}
C {lab_pin.sym} 1520 630 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 600 0 0 {name=MXCS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l94 lab=XC}
C {lab_pin.sym} 1780 600 0 0 {name=l95 lab=ENB}
C {lab_pin.sym} 1820 630 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MO L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l98 lab=OUT}
C {lab_pin.sym} 2380 0 0 0 {name=l99 lab=PBP}
C {lab_pin.sym} 2420 -30 0 1 {name=l100 lab=VPA33}
C {lab_pin.sym} 2420 0 0 1 {name=l101 lab=VPA33}
T {300 uA pull-up from VPA33, so the gate is held whatever VDD33 does} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 200 0 0 {name=M5C L=1 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l102 lab=OUT}
C {lab_pin.sym} 2380 200 0 0 {name=l103 lab=XC}
C {lab_pin.sym} 2420 230 0 1 {name=l104 lab=NS}
C {lab_pin.sym} 2420 200 0 1 {name=l105 lab=VSS}
T {Clamp device in series, so the smaller pull-down wins. It cascodes M5 while the clamp is idle} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 400 0 0 {name=M5 L=1 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l106 lab=NS}
C {lab_pin.sym} 2380 400 0 0 {name=l107 lab=X}
C {lab_pin.sym} 2420 430 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l109 lab=VSS}
T {Wide for gm, which sets the second pole against the pass gate load} 2460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 650 0 0 {name=CC model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 620 0 1 {name=l110 lab=OUT}
C {lab_pin.sym} 2100 680 0 1 {name=l111 lab=XZ}
T {Miller capacitor, about 2.3 pF} 2160 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 850 0 0 {name=RZ W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 820 0 1 {name=l112 lab=XZ}
C {lab_pin.sym} 2100 880 0 1 {name=l113 lab=X}
C {lab_pin.sym} 2080 850 0 0 {name=l114 lab=VSS}
T {About 2.7 kohm, its zero offsets the VDDE pole at full envelope} 2160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 650 0 0 {name=CCC model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 620 0 1 {name=l115 lab=OUT}
C {lab_pin.sym} 2400 680 0 1 {name=l116 lab=XZC}
T {Compensates the clamp loop} 2460 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 850 0 0 {name=RZC W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 820 0 1 {name=l117 lab=XZC}
C {lab_pin.sym} 2400 880 0 1 {name=l118 lab=XC}
C {lab_pin.sym} 2380 850 0 0 {name=l119 lab=VSS}
C {capa.sym} 1200 1000 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 1200 970 0 1 {name=l120 lab=X}
C {lab_pin.sym} 1200 1030 0 1 {name=l121 lab=VSS}
T {estimated wire load} 1260 980 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=CW2 m=1 value=30f}
C {lab_pin.sym} 1500 970 0 1 {name=l122 lab=OUT}
C {lab_pin.sym} 1500 1030 0 1 {name=l123 lab=VSS}
T {estimated wire load} 1560 980 0 0 0.2 0.2 {}
C {capa.sym} 1800 1000 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 1800 970 0 1 {name=l124 lab=TAIL}
C {lab_pin.sym} 1800 1030 0 1 {name=l125 lab=VSS}
T {estimated wire load} 1860 980 0 0 0.2 0.2 {}
