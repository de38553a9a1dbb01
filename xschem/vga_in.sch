v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VGA input divider} 0 -300 0 0 0.60 0.60 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 0 -180 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=INN}
C {devices/opin.sym} 0 -140 0 0 {name=p4 lab=GP1}
C {devices/opin.sym} 0 -120 0 0 {name=p5 lab=GN1}
C {devices/opin.sym} 0 -100 0 0 {name=p6 lab=GP2}
C {devices/opin.sym} 0 -80 0 0 {name=p7 lab=GN2}
C {devices/ipin.sym} 0 -60 0 0 {name=p8 lab=VCM_IN}
C {devices/ipin.sym} 0 -40 0 0 {name=p9 lab=VG1}
C {devices/ipin.sym} 0 -20 0 0 {name=p10 lab=VG2}
C {sky130_fd_pr/res_high_po.sym} 120 180 0 0 {name=RIP mult=1 model=res_high_po spiceprefix=X W=1 L=15}
C {devices/lab_pin.sym} 120 150 0 1 {name=l1 lab=INP}
C {devices/lab_pin.sym} 120 210 0 1 {name=l2 lab=VCM_IN}
C {devices/lab_pin.sym} 100 180 0 0 {name=l3 lab=VSS}
T {5 kohm: 4 % load on 200 ohm; the pins' common mode, and the squarer's replica with it, settles within 1 us of the squarer's bias at start-up (at 20 kohm, 2 us)} 60 230 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 500 180 0 0 {name=RIN mult=1 model=res_high_po spiceprefix=X W=1 L=15}
C {devices/lab_pin.sym} 500 150 0 1 {name=l4 lab=INN}
C {devices/lab_pin.sym} 500 210 0 1 {name=l5 lab=VCM_IN}
C {devices/lab_pin.sym} 480 180 0 0 {name=l6 lab=VSS}
T {matched to RIP} 440 230 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 180 0 0 {name=CSP1 MF=1 model=cap_mim_m3_1 spiceprefix=X W=13.3 L=13.3}
C {devices/lab_pin.sym} 880 150 0 1 {name=l7 lab=GP1}
C {devices/lab_pin.sym} 880 210 0 1 {name=l8 lab=INP}
T {0.38 pF series: 0.5 division with quad Cgs} 820 230 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 180 0 0 {name=CHP1 MF=1 model=cap_mim_m3_1 spiceprefix=X W=10 L=10}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l9 lab=GP1}
C {devices/lab_pin.sym} 1260 210 0 1 {name=l10 lab=VSS}
T {0.2 pF shunt dilutes the bias-dependent Cgs} 1200 230 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1640 180 0 0 {name=RGP1 mult=1 model=res_high_po spiceprefix=X W=0.35 L=210}
C {devices/lab_pin.sym} 1640 150 0 1 {name=l11 lab=GP1}
C {devices/lab_pin.sym} 1640 210 0 1 {name=l12 lab=VG1}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l13 lab=VSS}
T {200 kohm to VG1: high-pass 0.6 MHz} 1580 230 0 0 0.20 0.20 {}
C {devices/capa.sym} 2020 180 0 0 {name=CWP1 m=1 value=3f}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l14 lab=GP1}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l15 lab=VSS}
T {wire-load estimate} 1960 230 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 440 0 0 {name=CSN1 MF=1 model=cap_mim_m3_1 spiceprefix=X W=13.3 L=13.3}
C {devices/lab_pin.sym} 120 410 0 1 {name=l16 lab=GN1}
C {devices/lab_pin.sym} 120 470 0 1 {name=l17 lab=INN}
T {matched to CSP1} 60 490 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 440 0 0 {name=CHN1 MF=1 model=cap_mim_m3_1 spiceprefix=X W=10 L=10}
C {devices/lab_pin.sym} 500 410 0 1 {name=l18 lab=GN1}
C {devices/lab_pin.sym} 500 470 0 1 {name=l19 lab=VSS}
T {matched to CHP1} 440 490 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 440 0 0 {name=RGN1 mult=1 model=res_high_po spiceprefix=X W=0.35 L=210}
C {devices/lab_pin.sym} 880 410 0 1 {name=l20 lab=GN1}
C {devices/lab_pin.sym} 880 470 0 1 {name=l21 lab=VG1}
C {devices/lab_pin.sym} 860 440 0 0 {name=l22 lab=VSS}
T {matched to RGP1} 820 490 0 0 0.20 0.20 {}
C {devices/capa.sym} 1260 440 0 0 {name=CWN1 m=1 value=3f}
C {devices/lab_pin.sym} 1260 410 0 1 {name=l23 lab=GN1}
C {devices/lab_pin.sym} 1260 470 0 1 {name=l24 lab=VSS}
T {wire-load estimate} 1200 490 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 440 0 0 {name=CSP2 MF=1 model=cap_mim_m3_1 spiceprefix=X W=13.3 L=13.3}
C {devices/lab_pin.sym} 1640 410 0 1 {name=l25 lab=GP2}
C {devices/lab_pin.sym} 1640 470 0 1 {name=l26 lab=INP}
T {pair 2 gates: own DC, same AC} 1580 490 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 440 0 0 {name=CHP2 MF=1 model=cap_mim_m3_1 spiceprefix=X W=10 L=10}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l27 lab=GP2}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l28 lab=VSS}
T {matched to CHP1} 1960 490 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 120 700 0 0 {name=RGP2 mult=1 model=res_high_po spiceprefix=X W=0.35 L=210}
C {devices/lab_pin.sym} 120 670 0 1 {name=l29 lab=GP2}
C {devices/lab_pin.sym} 120 730 0 1 {name=l30 lab=VG2}
C {devices/lab_pin.sym} 100 700 0 0 {name=l31 lab=VSS}
T {200 kohm to VG2} 60 750 0 0 0.20 0.20 {}
C {devices/capa.sym} 500 700 0 0 {name=CWP2 m=1 value=3f}
C {devices/lab_pin.sym} 500 670 0 1 {name=l32 lab=GP2}
C {devices/lab_pin.sym} 500 730 0 1 {name=l33 lab=VSS}
T {wire-load estimate} 440 750 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 700 0 0 {name=CSN2 MF=1 model=cap_mim_m3_1 spiceprefix=X W=13.3 L=13.3}
C {devices/lab_pin.sym} 880 670 0 1 {name=l34 lab=GN2}
C {devices/lab_pin.sym} 880 730 0 1 {name=l35 lab=INN}
T {matched to CSP1} 820 750 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 700 0 0 {name=CHN2 MF=1 model=cap_mim_m3_1 spiceprefix=X W=10 L=10}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l36 lab=GN2}
C {devices/lab_pin.sym} 1260 730 0 1 {name=l37 lab=VSS}
T {matched to CHP1} 1200 750 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1640 700 0 0 {name=RGN2 mult=1 model=res_high_po spiceprefix=X W=0.35 L=210}
C {devices/lab_pin.sym} 1640 670 0 1 {name=l38 lab=GN2}
C {devices/lab_pin.sym} 1640 730 0 1 {name=l39 lab=VG2}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l40 lab=VSS}
T {matched to RGP2} 1580 750 0 0 0.20 0.20 {}
C {devices/capa.sym} 2020 700 0 0 {name=CWN2 m=1 value=3f}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l41 lab=GN2}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l42 lab=VSS}
T {wire-load estimate} 1960 750 0 0 0.20 0.20 {}
