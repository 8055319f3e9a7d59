v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FEEDBACK SENSE AND CLAMPS} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=PAD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=FB}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 0 -100 0 0 {name=R1 W=1 L=10 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1p sig_type=std_logic lab=PAD}
C {lab_pin.sym} 0 -70 0 0 {name=l1m sig_type=std_logic lab=FB}
T {Rs, 10 squares for about 0.5 kOhm, so the FB pole stays above 0.5 GHz at high R} 30 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l2d sig_type=std_logic lab=FB}
C {lab_pin.sym} 180 100 0 0 {name=l2g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l2b sig_type=std_logic lab=VSS}
T {clamp to VSS, gate grounded, minimum length for early snapback} 240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M2 W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l3s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l3g sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -70 0 1 {name=l3d sig_type=std_logic lab=FB}
C {lab_pin.sym} 220 -100 0 1 {name=l3b sig_type=std_logic lab=VDD}
T {clamp to VDD, gate tied off, twice the NMOS width for the weaker hole current} 240 -90 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 100 0 0 {name=C1 m=1 value=50f}
C {lab_pin.sym} -100 70 0 0 {name=l4p sig_type=std_logic lab=PAD}
C {lab_pin.sym} -100 130 0 0 {name=l4m sig_type=std_logic lab=VSS}
T {PAD wire load} -80 90 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 250 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} -100 220 0 0 {name=l5p sig_type=std_logic lab=FB}
C {lab_pin.sym} -100 280 0 0 {name=l5m sig_type=std_logic lab=VSS}
T {FB wire load} -80 240 0 0 0.2 0.2 {}
