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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD33}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MB0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD33}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=IB}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD33}
T {Diode for the 10 uA sink, L=2 for mirror accuracy} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MBS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDD33}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=IB}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MT L=2 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VDD33}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD33}
T {Tail, 20 x IB = 200 uA} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MR L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VDD33}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VREF}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD33}
T {Clamp level current, 10 uA} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R1 W=1 L=660 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l25 lab=VDD33}
C {lab_pin.sym} 1800 30 0 1 {name=l26 lab=VREF}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=VSS}
T {R1 and R2 take 60% of the clamp level from VDD33 and 40% from IB, so the supply and resistor corners cancel} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R2 W=1 L=127 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l28 lab=VREF}
C {lab_pin.sym} 2100 30 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CR model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l31 lab=VREF}
C {lab_pin.sym} 0 230 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=MF L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l33 lab=VDD33}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 320 230 0 1 {name=l35 lab=NB}
C {lab_pin.sym} 320 200 0 1 {name=l36 lab=VDD33}
T {80 uA, so NB charges the sink gates within about 80 ns of EN} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MNB L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=NB}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=SNB}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=MNS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l41 lab=NB}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 920 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l44 lab=VSS}
T {Removes the folding bias while EN is low} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=MFC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=VDD33}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=VCN}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=VDD33}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RCN W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 1 {name=l49 lab=VCN}
C {lab_pin.sym} 1500 230 0 1 {name=l50 lab=NC}
C {lab_pin.sym} 1480 200 0 0 {name=l51 lab=VSS}
T {About 0.45 V over the diode, so the folding nodes sit above the sinks' saturation voltage and their degeneration. Higher costs the low end of the output at ss_hot} 1560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=MNC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l52 lab=NC}
C {lab_pin.sym} 1780 200 0 0 {name=l53 lab=NC}
C {lab_pin.sym} 1820 230 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 200 0 0 {name=M1 L=2.86 W=560 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l56 lab=TAIL}
C {lab_pin.sym} 2080 200 0 0 {name=l57 lab=FB}
C {lab_pin.sym} 2120 230 0 1 {name=l58 lab=F1}
C {lab_pin.sym} 2120 200 0 1 {name=l59 lab=VDD33}
T {1600 um2 a device for about 0.4 mV offset sigma. W/L 196 for about 1.1 mS, which with CM sets the loop crossing near 28 MHz. N-well on VDD33 so body effect leaves headroom at ENV 0.08 V} 2160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M2 L=2.86 W=560 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l60 lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l61 lab=ENV}
C {lab_pin.sym} 20 430 0 1 {name=l62 lab=F2}
C {lab_pin.sym} 20 400 0 1 {name=l63 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=MN1 L=4 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l64 lab=F1}
C {lab_pin.sym} 280 400 0 0 {name=l65 lab=NB}
C {lab_pin.sym} 320 430 0 1 {name=l66 lab=S1}
C {lab_pin.sym} 320 400 0 1 {name=l67 lab=VSS}
T {Folding sinks, 300 uA, so the gate slews at the 200 uA tail either way and the mirror runs at 200 uA. 960 um2 and degenerated by RS1 and RS2 against offset} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MN2 L=4 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l68 lab=F2}
C {lab_pin.sym} 580 400 0 0 {name=l69 lab=NB}
C {lab_pin.sym} 620 430 0 1 {name=l70 lab=S2}
C {lab_pin.sym} 620 400 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=MC1 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l72 lab=D1}
C {lab_pin.sym} 880 400 0 0 {name=l73 lab=VCN}
C {lab_pin.sym} 920 430 0 1 {name=l74 lab=F1}
C {lab_pin.sym} 920 400 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MC2 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l76 lab=OUTN}
C {lab_pin.sym} 1180 400 0 0 {name=l77 lab=VCN}
C {lab_pin.sym} 1220 430 0 1 {name=l78 lab=F2}
C {lab_pin.sym} 1220 400 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=MCL L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l80 lab=OUT}
C {lab_pin.sym} 1480 400 0 0 {name=l81 lab=XC}
C {lab_pin.sym} 1520 430 0 1 {name=l82 lab=OUTN}
C {lab_pin.sym} 1520 400 0 1 {name=l83 lab=VSS}
T {Clamp device in series with the pull-down, so the smaller pull-down wins} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 400 0 0 {name=MTC L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l84 lab=VDD33}
C {lab_pin.sym} 1780 400 0 0 {name=l85 lab=IB}
C {lab_pin.sym} 1820 430 0 1 {name=l86 lab=TAILC}
C {lab_pin.sym} 1820 400 0 1 {name=l87 lab=VDD33}
T {Clamp tail, 80 uA, so the clamp device turns off within a few ns} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 400 0 0 {name=M1C L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l88 lab=TAILC}
C {lab_pin.sym} 2080 400 0 0 {name=l89 lab=VREF}
C {lab_pin.sym} 2120 430 0 1 {name=l90 lab=N1C}
C {lab_pin.sym} 2120 400 0 1 {name=l91 lab=VDD33}
T {Clamp amplifier, its offset only moves the clamp level. Wide, so it lets go within 50 mV under the clamp} 2160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M2C L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l92 lab=TAILC}
C {lab_pin.sym} -20 600 0 0 {name=l93 lab=FB}
C {lab_pin.sym} 20 630 0 1 {name=l94 lab=XC}
C {lab_pin.sym} 20 600 0 1 {name=l95 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=M3C L=2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l96 lab=N1C}
C {lab_pin.sym} 280 600 0 0 {name=l97 lab=N1C}
C {lab_pin.sym} 320 630 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=M4C L=2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l100 lab=XC}
C {lab_pin.sym} 580 600 0 0 {name=l101 lab=N1C}
C {lab_pin.sym} 620 630 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=MXCS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l104 lab=XC}
C {lab_pin.sym} 880 600 0 0 {name=l105 lab=HOLD}
C {lab_pin.sym} 920 630 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l107 lab=VSS}
T {Holds the clamp device off while HOLD is high. The clamp tail then opens the pull-down over about 25 ns, a soft start against overshoot} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CCC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l108 lab=OUT}
C {lab_pin.sym} 1200 630 0 1 {name=l109 lab=XZC}
T {Compensates the clamp loop, about 70 degrees of margin at ENV 1.8 V} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=RZC W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 1 {name=l110 lab=XZC}
C {lab_pin.sym} 1500 630 0 1 {name=l111 lab=XC}
C {lab_pin.sym} 1480 600 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 600 0 0 {name=MP1 L=2 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l113 lab=Q1}
C {lab_pin.sym} 1780 600 0 0 {name=l114 lab=D1}
C {lab_pin.sym} 1820 630 0 1 {name=l115 lab=P1}
C {lab_pin.sym} 1820 600 0 1 {name=l116 lab=VPA33}
T {Output mirror on VPA33, so the pass gate is held whatever VDD33 does} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 600 0 0 {name=MP2 L=2 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l117 lab=Q2}
C {lab_pin.sym} 2080 600 0 0 {name=l118 lab=D1}
C {lab_pin.sym} 2120 630 0 1 {name=l119 lab=P2}
C {lab_pin.sym} 2120 600 0 1 {name=l120 lab=VPA33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MPC1 L=0.5 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l121 lab=P1}
C {lab_pin.sym} -20 800 0 0 {name=l122 lab=VCP}
C {lab_pin.sym} 20 830 0 1 {name=l123 lab=D1}
C {lab_pin.sym} 20 800 0 1 {name=l124 lab=P1}
T {Cascodes keep the mirror ratio while the gate moves, which would otherwise offset VDDE by 4 mV} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 800 0 0 {name=MPC2 L=0.5 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l125 lab=P2}
C {lab_pin.sym} 280 800 0 0 {name=l126 lab=VCP}
C {lab_pin.sym} 320 830 0 1 {name=l127 lab=OUT}
C {lab_pin.sym} 320 800 0 1 {name=l128 lab=P2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=MPB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l129 lab=VPA33}
C {lab_pin.sym} 580 800 0 0 {name=l130 lab=VCP}
C {lab_pin.sym} 620 830 0 1 {name=l131 lab=VCP}
C {lab_pin.sym} 620 800 0 1 {name=l132 lab=VPA33}
T {Four times the density of MP1, so MP1 keeps about one saturation voltage} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=MNCP L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l133 lab=VCP}
C {lab_pin.sym} 880 800 0 0 {name=l134 lab=NB}
C {lab_pin.sym} 920 830 0 1 {name=l135 lab=SCP}
C {lab_pin.sym} 920 800 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 800 0 0 {name=MYS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l137 lab=VPA33}
C {lab_pin.sym} 1180 800 0 0 {name=l138 lab=EN}
C {lab_pin.sym} 1220 830 0 1 {name=l139 lab=D1}
C {lab_pin.sym} 1220 800 0 1 {name=l140 lab=VPA33}
T {Turns MP2 off while EN is low or VDD33 is absent} 1260 780 0 0 0.2 0.2 {}
C {capa.sym} 1500 800 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 1500 770 0 1 {name=l141 lab=F2}
C {lab_pin.sym} 1500 830 0 1 {name=l142 lab=VSS}
T {estimated wire load} 1560 780 0 0 0.2 0.2 {}
C {capa.sym} 1800 800 0 0 {name=CW2 m=1 value=30f}
C {lab_pin.sym} 1800 770 0 1 {name=l143 lab=OUT}
C {lab_pin.sym} 1800 830 0 1 {name=l144 lab=VSS}
T {estimated wire load} 1860 780 0 0 0.2 0.2 {}
C {capa.sym} 2100 800 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 2100 770 0 1 {name=l145 lab=TAIL}
C {lab_pin.sym} 2100 830 0 1 {name=l146 lab=VSS}
T {estimated wire load} 2160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RS1 W=20 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 0 1030 0 1 {name=l202 lab=S1}
C {lab_pin.sym} -20 1000 0 0 {name=l203 lab=VSS}
T {About 500 ohm, 0.15 V at 300 uA, cuts the sinks' share of the offset by about 2. 600 um2, so its own mismatch stays small} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=RS2 W=20 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 300 1030 0 1 {name=l205 lab=S2}
C {lab_pin.sym} 280 1000 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=RSNB W=5.33 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 600 1030 0 1 {name=l208 lab=SNB}
C {lab_pin.sym} 580 1000 0 0 {name=l209 lab=VSS}
T {RS1 at 1/3.75 of its width, so the sinks run at 3.75 times the 80 uA of MNB} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=RSCP W=0.67 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 970 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 900 1030 0 1 {name=l211 lab=SCP}
C {lab_pin.sym} 880 1000 0 0 {name=l212 lab=VSS}
T {Eight times RSNB for MNCP} 960 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=RQ1 W=20 L=61 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 0 1 {name=l213 lab=VPA33}
C {lab_pin.sym} 1200 1030 0 1 {name=l214 lab=Q1}
C {lab_pin.sym} 1180 1000 0 0 {name=l215 lab=VSS}
T {About 1 kohm, 0.2 V at 200 uA, cuts the mirror's share of the offset by about 2. CQ1 bypasses it above about 16 MHz, so the mirror pole stays where the loop needs it} 1260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1000 0 0 {name=RQ2 W=20 L=61 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 970 0 1 {name=l216 lab=VPA33}
C {lab_pin.sym} 1500 1030 0 1 {name=l217 lab=Q2}
C {lab_pin.sym} 1480 1000 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MHP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l219 lab=VDD33}
C {lab_pin.sym} -20 1200 0 0 {name=l220 lab=EN}
C {lab_pin.sym} 20 1230 0 1 {name=l221 lab=HB}
C {lab_pin.sym} 20 1200 0 1 {name=l222 lab=VDD33}
T {Raises HB at once when EN falls} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1200 0 0 {name=MHP2 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l223 lab=VDD33}
C {lab_pin.sym} 280 1200 0 0 {name=l224 lab=IB}
C {lab_pin.sym} 320 1230 0 1 {name=l225 lab=HB}
C {lab_pin.sym} 320 1200 0 1 {name=l226 lab=VDD33}
T {7.5 uA, three quarters of the MNR current at the final NB} 360 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=MNR L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l227 lab=HB}
C {lab_pin.sym} 580 1200 0 0 {name=l228 lab=NB}
C {lab_pin.sym} 620 1230 0 1 {name=l229 lab=SNR}
C {lab_pin.sym} 620 1200 0 1 {name=l230 lab=VSS}
T {Releases HB once the sinks carry about 75% of their current} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1200 0 0 {name=RNR W=0.67 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1170 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 900 1230 0 1 {name=l232 lab=SNR}
C {lab_pin.sym} 880 1200 0 0 {name=l233 lab=VSS}
T {As RSCP} 960 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MFBS L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l234 lab=FB}
C {lab_pin.sym} 1180 1200 0 0 {name=l235 lab=HOLD}
C {lab_pin.sym} 1220 1230 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l237 lab=VSS}
T {Holds FB at VSS until the folding bias is up. Without it the tail and the floating folding nodes kick FB through the pair's gate capacitance, and the divider takes about 200 ns to lose the charge} 1260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CQ1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l301 lab=VPA33}
C {lab_pin.sym} 0 1430 0 1 {name=l302 lab=Q1}
T {About 10 pF} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=CQ2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 1 {name=l303 lab=VPA33}
C {lab_pin.sym} 300 1430 0 1 {name=l304 lab=Q2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1400 0 0 {name=MIP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l305 lab=RUNS}
C {lab_pin.sym} 580 1400 0 0 {name=l306 lab=HB}
C {lab_pin.sym} 620 1430 0 1 {name=l307 lab=RUN}
C {lab_pin.sym} 620 1400 0 1 {name=l308 lab=VDD33}
T {Squares HB, which stops at about 0.4 V over RNR} 660 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1400 0 0 {name=MIN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l309 lab=RUN}
C {lab_pin.sym} 880 1400 0 0 {name=l310 lab=HB}
C {lab_pin.sym} 920 1430 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 920 1400 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1400 0 0 {name=MIP2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l313 lab=VDD33}
C {lab_pin.sym} 1180 1400 0 0 {name=l314 lab=RUN}
C {lab_pin.sym} 1220 1430 0 1 {name=l315 lab=HOLD}
C {lab_pin.sym} 1220 1400 0 1 {name=l316 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1400 0 0 {name=MIN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l317 lab=HOLD}
C {lab_pin.sym} 1480 1400 0 0 {name=l318 lab=RUN}
C {lab_pin.sym} 1520 1430 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 1520 1400 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MRS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l401 lab=VDD33}
C {lab_pin.sym} -20 1600 0 0 {name=l402 lab=IB}
C {lab_pin.sym} 20 1630 0 1 {name=l403 lab=RUNS}
C {lab_pin.sym} 20 1600 0 1 {name=l404 lab=VDD33}
T {2.5 uA into RUN and CRUN, so HOLD falls about 45 ns after HB, once the folding nodes have come down} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=CRUN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 1 {name=l405 lab=RUN}
C {lab_pin.sym} 300 1630 0 1 {name=l406 lab=VSS}
