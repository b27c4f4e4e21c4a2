v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-F driver} 40 -80 0 0 0.4 0.4 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=RFIN}
C {opin.sym} 40 30 0 0 {name=p2 lab=GSW}
C {opin.sym} 40 330 0 0 {name=p12 lab=GSWB}
C {ipin.sym} 40 60 0 0 {name=p3 lab=EN_DRV}
C {ipin.sym} 40 300 0 0 {name=p11 lab=DRIVE}
C {iopin.sym} 40 90 0 0 {name=p4 lab=IB_DRV}
C {iopin.sym} 40 120 0 0 {name=p5 lab=VDRV}
C {iopin.sym} 40 150 0 0 {name=p6 lab=VSS}
C {iopin.sym} 40 180 0 0 {name=p7 lab=GIN}
C {iopin.sym} 40 210 0 0 {name=p8 lab=VBG}
C {iopin.sym} 40 240 0 0 {name=p9 lab=TMID}
C {iopin.sym} 40 270 0 0 {name=p10 lab=DDRV}
C {iopin.sym} 40 360 0 0 {name=p13 lab=VBSW}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=C1 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l1 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 300 130 0 1 {name=l2 sig_type=std_logic lab=GIN}
T {series arm of the 50 ohm match to the damped gate node} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 100 0 0 {name=C2 W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l3 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 660 130 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tunes the gate coil with C1 and the gate C to f0} 600 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 -100 0 0 {name=R6 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -130 0 1 {name=l305 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 660 -70 0 1 {name=l306 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 640 -100 0 0 {name=l307 sig_type=std_logic lab=VSS}
T {about 790 ohm across the gate coil, which halves the gate tank Q, so the MIM corners detune the gate swing far less} 600 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 100 0 0 {name=C3 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l5 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 1020 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {cold end of the gate coil, small enough for the bias to charge in 40 ns} 960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 100 0 0 {name=M1 L=0.5 W=108 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1760 70 0 1 {name=l9 sig_type=std_logic lab=DDRV}
C {lab_pin.sym} 1720 100 0 0 {name=l10 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 1760 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {driver, thick oxide for the 2 x VDRV drain swing, sized for the damped gate so the switch gate peaks under 1.85 V at ss_cold} 1680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 100 0 0 {name=M2 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l13 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 2080 100 0 0 {name=l14 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 2120 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {replica, the driver idles at 10 x IB_DRV} 2040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 320 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l17 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 280 320 0 0 {name=l18 sig_type=std_logic lab=IB_DRV}
C {lab_pin.sym} 320 350 0 1 {name=l19 sig_type=std_logic lab=IB_DRV}
C {lab_pin.sym} 320 320 0 1 {name=l20 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 320 0 0 {name=M4 L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 290 0 1 {name=l21 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 640 320 0 0 {name=l22 sig_type=std_logic lab=IB_DRV}
C {lab_pin.sym} 680 350 0 1 {name=l23 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 680 320 0 1 {name=l24 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 320 0 0 {name=C4 W=6.5 L=6.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l25 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1020 350 0 1 {name=l26 sig_type=std_logic lab=TMID}
T {with the transformer primary and the reflected gate load, open at f0; 6.5 um since both gate ends carry about 0.3 pF of wiring} 960 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 320 0 0 {name=C5 W=11.68 L=11.68 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1380 290 0 1 {name=l27 sig_type=std_logic lab=TMID}
C {lab_pin.sym} 1380 350 0 1 {name=l28 sig_type=std_logic lab=DDRV}
T {with its coil, open at 3 f0} 1320 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 320 0 0 {name=C6 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1740 290 0 1 {name=l29 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1740 350 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {supply decoupling} 1680 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 320 0 0 {name=C7 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 290 0 1 {name=l31 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2100 350 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 540 0 0 {name=R1 W=1 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 510 0 1 {name=l35 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 660 570 0 1 {name=l36 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 640 540 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {switch gate mid level, one thick-oxide threshold, so it rises at the slow corner and falls at the fast one} 960 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 540 0 0 {name=C9 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1380 510 0 1 {name=l41 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1380 570 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1740 540 0 0 {name=R5 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 510 0 1 {name=l43 sig_type=std_logic lab=VBSW}
C {lab_pin.sym} 1740 570 0 1 {name=l44 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1720 540 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {about 130 ohm between the centre tap and C9, so the tap is no RF ground and the gate drive holds its phase over the envelope} 1680 590 0 0 0.2 0.2 {}
C {capa.sym} 1740 760 0 0 {name=C10 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1740 730 0 1 {name=l66 sig_type=std_logic lab=DDRV}
C {lab_pin.sym} 1740 790 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {estimated wire load} 1680 810 0 0 0.2 0.2 {}
C {capa.sym} 2100 760 0 0 {name=C11 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 730 0 1 {name=l68 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 2100 790 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {estimated wire load} 2040 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 760 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l201 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 280 760 0 0 {name=l202 sig_type=std_logic lab=EN_DRV}
C {lab_pin.sym} 320 790 0 1 {name=l203 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 760 0 1 {name=l204 sig_type=std_logic lab=VDRV}
T {enable inverter, thick oxide because it sits across VDRV} 240 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 760 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 730 0 1 {name=l205 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 760 0 0 {name=l206 sig_type=std_logic lab=EN_DRV}
C {lab_pin.sym} 680 790 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 760 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 1420 0 0 {name=M15 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1400 1390 0 1 {name=l217 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 1360 1420 0 0 {name=l218 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1400 1450 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1420 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {shorts the driver gate in test mode and while disabled, because the gate bias takes tens of ns to decay and the tuned gate would still conduct on the carrier peaks} 1320 1470 0 0 0.2 0.2 {}
T {wide enough to trip at a 1.5 V VLOG high} 600 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 760 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 730 0 1 {name=l209 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1000 760 0 0 {name=l210 sig_type=std_logic lab=EN_DRV}
C {lab_pin.sym} 1040 790 0 1 {name=l211 sig_type=std_logic lab=IB_DRV}
C {lab_pin.sym} 1040 760 0 1 {name=l212 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 760 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1400 730 0 1 {name=l213 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 1360 760 0 0 {name=l214 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1400 790 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 760 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 980 0 0 {name=M10 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 950 0 1 {name=l221 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 280 980 0 0 {name=l222 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 320 1010 0 1 {name=l223 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 320 980 0 1 {name=l224 sig_type=std_logic lab=VDRV}
T {sets the clamp within 1 ns when DRIVE falls, with the 2 pF of C12 on its node} 240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 980 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 950 0 1 {name=l225 sig_type=std_logic lab=DRVR}
C {lab_pin.sym} 640 980 0 0 {name=l226 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 680 1010 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 980 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 980 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 950 0 1 {name=l229 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 1020 1010 0 1 {name=l230 sig_type=std_logic lab=DRVR}
C {lab_pin.sym} 1000 980 0 0 {name=l231 sig_type=std_logic lab=VSS}
T {sets the clamp release with C12} 960 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 980 0 0 {name=C12 W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1380 950 0 1 {name=l232 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 1380 1010 0 1 {name=l233 sig_type=std_logic lab=VSS}
T {releases the clamp over about 50 ns, the ramp on which the dummy load goes out} 1320 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 980 0 0 {name=M9 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1760 950 0 1 {name=l234 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 1720 980 0 0 {name=l235 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 1760 1010 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 980 0 1 {name=l237 sig_type=std_logic lab=VSS}
T {switch-gate clamp, holds the gate low until the drive is released} 1680 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 980 0 0 {name=M12 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 950 0 1 {name=l238 sig_type=std_logic lab=GSWB}
C {lab_pin.sym} 2080 980 0 0 {name=l239 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 2120 1010 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 980 0 1 {name=l241 sig_type=std_logic lab=VSS}
T {clamps the antiphase end alike} 2040 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M13 L=0.15 W=500 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l243 sig_type=std_logic lab=GSWB}
C {lab_pin.sym} 320 1230 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l245 sig_type=std_logic lab=VSS}
T {dummy gate, a copy of the switch M1} 240 1250 0 0 0.2 0.2 {}
C {capa.sym} 660 1200 0 0 {name=C13 m=1 value=270f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 660 1170 0 1 {name=l246 sig_type=std_logic lab=GSWB}
C {lab_pin.sym} 660 1230 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {wiring of the drawn switch gate (0.29 pF extracted) less that of the CN end (0.02 pF), so both transformer ends see the same load} 600 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 1420 0 0 {name=M14 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 1390 0 1 {name=l301 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1000 1420 0 0 {name=l302 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1040 1450 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 1420 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {sets the mid level with R1, about 1.0 V at 100 uA} 960 1470 0 0 0.2 0.2 {}
