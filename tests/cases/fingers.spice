* ce_core, extracted by Magic
.subckt ce_core D G S B
X0 d G s B sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=5 l=0.5
X1 s G d B sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=30 as=4 ps=40 w=5 l=0.5
X2 d G s B sky130_fd_pr__nfet_g5v0d10v5 ad=5 pd=50 as=6 ps=60 w=5 l=0.5
X3 d G x B sky130_fd_pr__nfet_g5v0d10v5 ad=7 pd=70 as=8 ps=80 w=5 l=0.5
X4 d s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
C0 d B 1.5e-15
.ends ce_core
