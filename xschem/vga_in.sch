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
C {devices/opin.sym} 0 -140 0 0 {name=p4 lab=GP}
C {devices/opin.sym} 0 -120 0 0 {name=p5 lab=GN}
C {devices/ipin.sym} 0 -100 0 0 {name=p6 lab=VCM_IN}
C {devices/ipin.sym} 0 -80 0 0 {name=p7 lab=VCM_Q}
C {sky130_fd_pr/res_high_po.sym} 120 120 0 0 {name=RIP mult=1 model=res_high_po spiceprefix=X W=1 L=60}
C {devices/lab_pin.sym} 120 90 0 1 {name=l8 lab=INP}
C {devices/lab_pin.sym} 120 150 0 1 {name=l9 lab=VCM_IN}
C {devices/lab_pin.sym} 100 120 0 0 {name=l10 lab=VSS}
T {20 kohm: 1 % load on 200 ohm} 60 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 500 120 0 0 {name=RIN mult=1 model=res_high_po spiceprefix=X W=1 L=60}
C {devices/lab_pin.sym} 500 90 0 1 {name=l11 lab=INN}
C {devices/lab_pin.sym} 500 150 0 1 {name=l12 lab=VCM_IN}
C {devices/lab_pin.sym} 480 120 0 0 {name=l13 lab=VSS}
T {matched to RIP} 440 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 120 0 0 {name=CSP MF=1 model=cap_mim_m3_1 spiceprefix=X W=20 L=20}
C {devices/lab_pin.sym} 880 90 0 1 {name=l14 lab=INP}
C {devices/lab_pin.sym} 880 150 0 1 {name=l15 lab=GP}
T {series half of the 2:1 divider} 820 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 120 0 0 {name=CSN MF=1 model=cap_mim_m3_1 spiceprefix=X W=20 L=20}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l16 lab=INN}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l17 lab=GN}
T {matched to CSP} 1200 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 380 0 0 {name=CHP MF=1 model=cap_mim_m3_1 spiceprefix=X W=14 L=14}
C {devices/lab_pin.sym} 120 350 0 1 {name=l18 lab=GP}
C {devices/lab_pin.sym} 120 410 0 1 {name=l19 lab=VSS}
T {shunt half; with quad Cgs about CSP} 60 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 380 0 0 {name=CHN MF=1 model=cap_mim_m3_1 spiceprefix=X W=14 L=14}
C {devices/lab_pin.sym} 500 350 0 1 {name=l20 lab=GN}
C {devices/lab_pin.sym} 500 410 0 1 {name=l21 lab=VSS}
T {matched to CHP} 440 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 380 0 0 {name=RGP mult=1 model=res_high_po spiceprefix=X W=0.35 L=210}
C {devices/lab_pin.sym} 880 350 0 1 {name=l22 lab=GP}
C {devices/lab_pin.sym} 880 410 0 1 {name=l23 lab=VCM_Q}
C {devices/lab_pin.sym} 860 380 0 0 {name=l24 lab=VSS}
T {200 kohm: high-pass 0.5 MHz, 0.7 deg fixed} 820 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1260 380 0 0 {name=RGN mult=1 model=res_high_po spiceprefix=X W=0.35 L=210}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l25 lab=GN}
C {devices/lab_pin.sym} 1260 410 0 1 {name=l26 lab=VCM_Q}
C {devices/lab_pin.sym} 1240 380 0 0 {name=l27 lab=VSS}
T {matched to RGP} 1200 430 0 0 0.20 0.20 {}
C {devices/capa.sym} 120 640 0 0 {name=CWP m=1 value=3f}
C {devices/lab_pin.sym} 120 610 0 1 {name=l28 lab=GP}
C {devices/lab_pin.sym} 120 670 0 1 {name=l29 lab=VSS}
T {wire-load estimate} 60 690 0 0 0.20 0.20 {}
C {devices/capa.sym} 500 640 0 0 {name=CWN m=1 value=3f}
C {devices/lab_pin.sym} 500 610 0 1 {name=l30 lab=GN}
C {devices/lab_pin.sym} 500 670 0 1 {name=l31 lab=VSS}
T {wire-load estimate} 440 690 0 0 0.20 0.20 {}
