* Envelope modulator
.subckt envmod ENV VDDE EN_MOD DUMMY IB_AMP VDD33 VPA33 VSS
Xamp ENV fb gate EN_MOD IB_AMP VDD33 VPA33 VSS erramp
Xpass gate VDDE fbdiv EN_MOD DUMMY VPA33 VSS passdev

* Loop probe, replaced by the injection source in the envelope-loop testbench
Vprobe fbdiv fb 0
.ends envmod
