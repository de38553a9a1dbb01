v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and references} 0 -300 0 0 0.60 0.60 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 0 -120 0 0 {name=p5 lab=VCM_IN}
C {devices/opin.sym} 0 -100 0 0 {name=p6 lab=VCM_C}
C {devices/opin.sym} 0 -80 0 0 {name=p7 lab=IBT}
C {devices/ipin.sym} 0 -60 0 0 {name=p8 lab=IBP}
C {devices/ipin.sym} 0 -40 0 0 {name=p9 lab=IBSQ}
C {devices/opin.sym} 0 -20 0 0 {name=p10 lab=IBSL}
C {devices/opin.sym} 0 0 0 0 {name=p11 lab=IR}
C {sky130_fd_pr/pfet_01v8.sym} 120 200 0 0 {name=MENP mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=1 L=0.15}
C {devices/lab_pin.sym} 140 170 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 100 200 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 140 230 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 140 200 0 1 {name=l4 lab=VDD}
T {enable inverter} 60 250 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MENN mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=0.5 L=0.15}
C {devices/lab_pin.sym} 520 170 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 480 200 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 520 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MSW mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=0.15}
C {devices/lab_pin.sym} 900 170 0 1 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 860 200 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 900 230 0 1 {name=l11 lab=NB}
C {devices/lab_pin.sym} 900 200 0 1 {name=l12 lab=VSS}
T {opens the reference when EN low} 820 250 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MOFF mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=1 L=0.15}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l13 lab=NB}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 lab=VSS}
T {pulls every NMOS gate low} 1200 250 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=MN0 mult=1 nf=4 model=nfet_01v8 spiceprefix=X W=16 L=1}
C {devices/lab_pin.sym} 1660 170 0 1 {name=l17 lab=NB}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 1660 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1660 200 0 1 {name=l20 lab=VSS}
T {10 uA reference diode, 4 fingers: mirror mismatch x1/2} 1580 250 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=MIBP mult=1 nf=16 model=nfet_01v8 spiceprefix=X W=64 L=1}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l21 lab=IBP}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l24 lab=VSS}
T {40 uA from the vga PMOS reference} 1960 250 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 460 0 0 {name=MIBSQ mult=1 nf=8 model=nfet_01v8 spiceprefix=X W=40 L=1}
C {devices/lab_pin.sym} 140 430 0 1 {name=l25 lab=IBSQ}
C {devices/lab_pin.sym} 100 460 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 140 490 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 140 460 0 1 {name=l28 lab=VSS}
T {25 uA into the squarer bias diode} 60 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 460 0 0 {name=MNP mult=1 nf=4 model=nfet_01v8 spiceprefix=X W=16 L=1}
C {devices/lab_pin.sym} 520 430 0 1 {name=l29 lab=PG}
C {devices/lab_pin.sym} 480 460 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 520 490 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 460 0 1 {name=l32 lab=VSS}
T {feeds the PMOS reference} 440 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 460 0 0 {name=MP0 mult=1 nf=4 model=pfet_01v8 spiceprefix=X W=16 L=1}
C {devices/lab_pin.sym} 900 430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 860 460 0 0 {name=l34 lab=PG}
C {devices/lab_pin.sym} 900 490 0 1 {name=l35 lab=PG}
C {devices/lab_pin.sym} 900 460 0 1 {name=l36 lab=VDD}
T {PMOS reference diode} 820 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 460 0 0 {name=MPOFF mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=1 L=0.15}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1240 460 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l39 lab=PG}
C {devices/lab_pin.sym} 1280 460 0 1 {name=l40 lab=VDD}
T {pulls every PMOS gate high} 1200 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 460 0 0 {name=MPIBT mult=1 nf=4 model=pfet_01v8 spiceprefix=X W=16 L=1}
C {devices/lab_pin.sym} 1660 430 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1620 460 0 0 {name=l42 lab=PG}
C {devices/lab_pin.sym} 1660 490 0 1 {name=l43 lab=IBT}
C {devices/lab_pin.sym} 1660 460 0 1 {name=l44 lab=VDD}
T {10 uA into vga NMOS reference} 1580 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 460 0 0 {name=MPIBSL mult=1 nf=4 model=pfet_01v8 spiceprefix=X W=16 L=1}
C {devices/lab_pin.sym} 2040 430 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2000 460 0 0 {name=l46 lab=PG}
C {devices/lab_pin.sym} 2040 490 0 1 {name=l47 lab=IBSL}
C {devices/lab_pin.sym} 2040 460 0 1 {name=l48 lab=VDD}
T {10 uA into slicer diode} 1960 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 720 0 0 {name=MPC mult=1 nf=4 model=pfet_01v8 spiceprefix=X W=16 L=1}
C {devices/lab_pin.sym} 140 690 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 100 720 0 0 {name=l50 lab=PG}
C {devices/lab_pin.sym} 140 750 0 1 {name=l51 lab=VCM_C}
C {devices/lab_pin.sym} 140 720 0 1 {name=l52 lab=VDD}
T {10 uA} 60 770 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 720 0 0 {name=MRC mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=3 L=2}
C {devices/lab_pin.sym} 520 690 0 1 {name=l53 lab=VCM_C}
C {devices/lab_pin.sym} 480 720 0 0 {name=l54 lab=VCM_C}
C {devices/lab_pin.sym} 520 750 0 1 {name=l55 lab=NC}
C {devices/lab_pin.sym} 520 720 0 1 {name=l56 lab=NC}
T {replica control device at balance density} 440 770 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 720 0 0 {name=RC mult=1 model=res_high_po spiceprefix=X W=0.35 L=32}
C {devices/lab_pin.sym} 880 690 0 1 {name=l57 lab=NC}
C {devices/lab_pin.sym} 880 750 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 860 720 0 0 {name=l59 lab=VSS}
T {30 kohm: 0.3 V for the replica tail} 820 770 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 720 0 0 {name=CVC MF=1 model=cap_mim_m3_1 spiceprefix=X W=30 L=30}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l60 lab=VCM_C}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l61 lab=VSS}
T {bypass} 1200 770 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 720 0 0 {name=MPI mult=1 nf=16 model=pfet_01v8 spiceprefix=X W=64 L=1}
C {devices/lab_pin.sym} 1660 690 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l63 lab=PG}
C {devices/lab_pin.sym} 1660 750 0 1 {name=l64 lab=VCM_IN}
C {devices/lab_pin.sym} 1660 720 0 1 {name=l65 lab=VDD}
T {40 uA: charges the pins' common mode (40 pF of squarer couplings) in 1 us at enable} 1580 770 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 720 0 0 {name=MNI mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=4}
C {devices/lab_pin.sym} 2040 690 0 1 {name=l66 lab=VCM_IN}
C {devices/lab_pin.sym} 2000 720 0 0 {name=l67 lab=VCM_IN}
C {devices/lab_pin.sym} 2040 750 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2040 720 0 1 {name=l69 lab=VSS}
T {long diode, 4x at 4x current: same VCM_IN} 1960 770 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 980 0 0 {name=CVI MF=1 model=cap_mim_m3_1 spiceprefix=X W=30 L=30}
C {devices/lab_pin.sym} 120 950 0 1 {name=l70 lab=VCM_IN}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l71 lab=VSS}
T {bypass} 60 1030 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 980 0 0 {name=MR2 mult=1 nf=16 model=nfet_01v8 spiceprefix=X W=160 L=1}
C {devices/lab_pin.sym} 520 950 0 1 {name=l72 lab=PR}
C {devices/lab_pin.sym} 480 980 0 0 {name=l73 lab=NB}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l74 lab=NR}
C {devices/lab_pin.sym} 520 980 0 1 {name=l75 lab=VSS}
T {weak inversion at 1 uA: IR = dVgs / RR; 10 x MN0} 440 1030 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 980 0 0 {name=RR mult=1 model=res_high_po spiceprefix=X W=0.35 L=153}
C {devices/lab_pin.sym} 880 950 0 1 {name=l76 lab=NR}
C {devices/lab_pin.sym} 880 1010 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 860 980 0 0 {name=l78 lab=VSS}
T {IR proportional to 1/R} 820 1030 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 980 0 0 {name=MRP mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=8 L=8}
C {devices/lab_pin.sym} 1280 950 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1240 980 0 0 {name=l80 lab=PR}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l81 lab=PR}
C {devices/lab_pin.sym} 1280 980 0 1 {name=l82 lab=VDD}
T {IR reference; W L 64 (0.7 mV sigma Vt): Vc goes as IR^1.5} 1200 1030 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 980 0 0 {name=MRPOFF mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=1 L=0.15}
C {devices/lab_pin.sym} 1660 950 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1620 980 0 0 {name=l84 lab=EN}
C {devices/lab_pin.sym} 1660 1010 0 1 {name=l85 lab=PR}
C {devices/lab_pin.sym} 1660 980 0 1 {name=l86 lab=VDD}
T {IR off when EN low} 1580 1030 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 980 0 0 {name=MIR mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=8 L=8}
C {devices/lab_pin.sym} 2040 950 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2000 980 0 0 {name=l88 lab=PR}
C {devices/lab_pin.sym} 2040 1010 0 1 {name=l89 lab=IR}
C {devices/lab_pin.sym} 2040 980 0 1 {name=l90 lab=VDD}
T {1:1 into invsqrt} 1960 1030 0 0 0.20 0.20 {}
C {devices/capa.sym} 120 1240 0 0 {name=CWB m=1 value=5f}
C {devices/lab_pin.sym} 120 1210 0 1 {name=l91 lab=NB}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l92 lab=VSS}
T {wire-load estimate} 60 1290 0 0 0.20 0.20 {}
C {devices/capa.sym} 500 1240 0 0 {name=CWG m=1 value=5f}
C {devices/lab_pin.sym} 500 1210 0 1 {name=l93 lab=PG}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l94 lab=VDD}
T {wire-load estimate} 440 1290 0 0 0.20 0.20 {}
