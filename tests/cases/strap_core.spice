* ce_core, extracted by Magic
.subckt ce_core DRAIN GSW GSWB VDDE VG VSS
X0 VG VDDE sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 vdde vg sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 GSWB sw sky130_fd_pr__cap_mim_m3_1 l=14 w=14
XM0 DRAIN VG sw sw sky130_fd_pr__nfet_g5v0d10v5 w=962.5 l=0.5 nf=22 ad=139 as=139 pd=968 ps=968
XM1 sw VG DRAIN sw sky130_fd_pr__nfet_g5v0d10v5 w=612.5 l=0.5 nf=14 ad=88 as=101 pd=616 ps=704
XM2 VSS GSW sw VSS sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=50 ad=85 as=82 pd=537 ps=516
XM3 VDDE VG VG VDDE sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=4 ad=65 as=43 pd=451 ps=301
XM4 VDDE enb VG VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1 as=1 pd=8 ps=8
XM5 VDDE nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1 nf=100 ad=145 as=145 pd=1029 ps=1029
C0 DRAIN sw 6.2e-13
C1 VG VSS 1.5e-13
C2 sw VSS 2.1e-13
C3 VDDE VSS 3e-14
.ends ce_core
