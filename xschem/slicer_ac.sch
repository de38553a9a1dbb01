v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slicer input coupling} 0 -200 0 0 0.6 0.6 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=VSS}
C {devices/ipin.sym} -300 40 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 80 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -300 120 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -300 160 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=VCMS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l0 lab=INP}
C {devices/lab_pin.sym} 0 330 0 0 {name=l1 lab=OUTP}
T {1.8 pF: divider with the slicer input under 1 %} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l2 lab=INN}
C {devices/lab_pin.sym} 300 330 0 0 {name=l3 lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RBP W=0.69 L=260 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l4 lab=OUTP}
C {devices/lab_pin.sym} 600 330 0 0 {name=l5 lab=VCMS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l6 lab=VSS}
T {122 k: high-pass 0.72 MHz at tt, 0.94 MHz with R and C low} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=RBN W=0.69 L=260 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} 900 330 0 0 {name=l8 lab=VCMS}
C {devices/lab_pin.sym} 880 300 0 0 {name=l9 lab=VSS}
C {devices/capa.sym} 1200 300 0 0 {name=CWP m=1 value=2f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l10 lab=OUTP}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l11 lab=VSS}
T {wire-load estimate} 1140 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 300 0 0 {name=CWN m=1 value=2f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l12 lab=OUTN}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l13 lab=VSS}
T {wire-load estimate} 1440 350 0 0 0.2 0.2 {}
