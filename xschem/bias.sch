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
C {devices/opin.sym} 0 -100 0 0 {name=p6 lab=VCM_Q}
C {devices/opin.sym} 0 -80 0 0 {name=p7 lab=VCM_C}
C {devices/opin.sym} 0 -60 0 0 {name=p8 lab=IBT}
C {devices/ipin.sym} 0 -40 0 0 {name=p9 lab=IBP}
C {devices/ipin.sym} 0 -20 0 0 {name=p10 lab=IBSQ}
C {devices/opin.sym} 0 0 0 0 {name=p11 lab=IBSL}
C {devices/opin.sym} 0 20 0 0 {name=p12 lab=IR}
C {sky130_fd_pr/pfet_01v8.sym} 120 120 0 0 {name=MENP mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=1 L=0.15}
C {devices/lab_pin.sym} 140 90 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 100 120 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 140 150 0 1 {name=l15 lab=ENB}
C {devices/lab_pin.sym} 140 120 0 1 {name=l16 lab=VDD}
T {enable inverter} 60 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=MENN mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=0.5 L=0.15}
C {devices/lab_pin.sym} 520 90 0 1 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 480 120 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 520 150 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 520 120 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 120 0 0 {name=MSW mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=0.15}
C {devices/lab_pin.sym} 900 90 0 1 {name=l21 lab=IBIAS}
C {devices/lab_pin.sym} 860 120 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 900 150 0 1 {name=l23 lab=NB}
C {devices/lab_pin.sym} 900 120 0 1 {name=l24 lab=VSS}
T {opens the reference when EN low} 820 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 120 0 0 {name=MOFF mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=1 L=0.15}
C {devices/lab_pin.sym} 1280 90 0 1 {name=l25 lab=NB}
C {devices/lab_pin.sym} 1240 120 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 1280 150 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1280 120 0 1 {name=l28 lab=VSS}
T {pulls every NMOS gate low} 1200 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 120 0 0 {name=MN0 mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 1660 90 0 1 {name=l29 lab=NB}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 1660 150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1660 120 0 1 {name=l32 lab=VSS}
T {10 uA reference diode, L 1 um} 1580 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 120 0 0 {name=MIBP mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 2040 90 0 1 {name=l33 lab=IBP}
C {devices/lab_pin.sym} 2000 120 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 2040 150 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2040 120 0 1 {name=l36 lab=VSS}
T {sinks vga absorber reference} 1960 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 380 0 0 {name=MIBSQ mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 140 350 0 1 {name=l37 lab=IBSQ}
C {devices/lab_pin.sym} 100 380 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 140 410 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 140 380 0 1 {name=l40 lab=VSS}
T {sinks squarer reference} 60 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 380 0 0 {name=MNP mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 520 350 0 1 {name=l41 lab=PG}
C {devices/lab_pin.sym} 480 380 0 0 {name=l42 lab=NB}
C {devices/lab_pin.sym} 520 410 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 520 380 0 1 {name=l44 lab=VSS}
T {feeds the PMOS reference} 440 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 380 0 0 {name=MP0 mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 900 350 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 860 380 0 0 {name=l46 lab=PG}
C {devices/lab_pin.sym} 900 410 0 1 {name=l47 lab=PG}
C {devices/lab_pin.sym} 900 380 0 1 {name=l48 lab=VDD}
T {PMOS reference diode} 820 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 380 0 0 {name=MPOFF mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=1 L=0.15}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1240 380 0 0 {name=l50 lab=EN}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l51 lab=PG}
C {devices/lab_pin.sym} 1280 380 0 1 {name=l52 lab=VDD}
T {pulls every PMOS gate high} 1200 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 380 0 0 {name=MPIBT mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 1660 350 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l54 lab=PG}
C {devices/lab_pin.sym} 1660 410 0 1 {name=l55 lab=IBT}
C {devices/lab_pin.sym} 1660 380 0 1 {name=l56 lab=VDD}
T {10 uA into vga tail diode} 1580 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 380 0 0 {name=MPIBSL mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 2040 350 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2000 380 0 0 {name=l58 lab=PG}
C {devices/lab_pin.sym} 2040 410 0 1 {name=l59 lab=IBSL}
C {devices/lab_pin.sym} 2040 380 0 1 {name=l60 lab=VDD}
T {10 uA into slicer diode} 1960 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 640 0 0 {name=MPC mult=1 nf=2 model=pfet_01v8 spiceprefix=X W=16 L=1}
C {devices/lab_pin.sym} 140 610 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 100 640 0 0 {name=l62 lab=PG}
C {devices/lab_pin.sym} 140 670 0 1 {name=l63 lab=VCM_C}
C {devices/lab_pin.sym} 140 640 0 1 {name=l64 lab=VDD}
T {40 uA: stiff VCM_C} 60 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 640 0 0 {name=MRC mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=5.33 L=0.5}
C {devices/lab_pin.sym} 520 610 0 1 {name=l65 lab=VCM_C}
C {devices/lab_pin.sym} 480 640 0 0 {name=l66 lab=VCM_C}
C {devices/lab_pin.sym} 520 670 0 1 {name=l67 lab=NC}
C {devices/lab_pin.sym} 520 640 0 1 {name=l68 lab=VSS}
T {control device at its balance density} 440 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 640 0 0 {name=RC mult=1 model=res_high_po spiceprefix=X W=1 L=14.3}
C {devices/lab_pin.sym} 880 610 0 1 {name=l69 lab=NC}
C {devices/lab_pin.sym} 880 670 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 860 640 0 0 {name=l71 lab=VSS}
T {5 kohm: tail node 0.2 V} 820 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 640 0 0 {name=CVC MF=1 model=cap_mim_m3_1 spiceprefix=X W=30 L=30}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l72 lab=VCM_C}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l73 lab=VSS}
T {bypass} 1200 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 640 0 0 {name=MPQ mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=8 L=1}
C {devices/lab_pin.sym} 1660 610 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l75 lab=PG}
C {devices/lab_pin.sym} 1660 670 0 1 {name=l76 lab=VCM_Q}
C {devices/lab_pin.sym} 1660 640 0 1 {name=l77 lab=VDD}
T {20 uA} 1580 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 640 0 0 {name=MRQ mult=1 nf=1 model=nfet_01v8_lvt spiceprefix=X W=1.33 L=1.5}
C {devices/lab_pin.sym} 2040 610 0 1 {name=l78 lab=VCM_Q}
C {devices/lab_pin.sym} 2000 640 0 0 {name=l79 lab=VCM_Q}
C {devices/lab_pin.sym} 2040 670 0 1 {name=l80 lab=NQ}
C {devices/lab_pin.sym} 2040 640 0 1 {name=l81 lab=VSS}
T {quad device at its balance density} 1960 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 120 900 0 0 {name=RQ mult=1 model=res_high_po spiceprefix=X W=1 L=120}
C {devices/lab_pin.sym} 120 870 0 1 {name=l82 lab=NQ}
C {devices/lab_pin.sym} 120 930 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 100 900 0 0 {name=l84 lab=VSS}
T {39 kohm: quad sources 0.75 V} 60 950 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=CVQ MF=1 model=cap_mim_m3_1 spiceprefix=X W=30 L=30}
C {devices/lab_pin.sym} 500 870 0 1 {name=l85 lab=VCM_Q}
C {devices/lab_pin.sym} 500 930 0 1 {name=l86 lab=VSS}
T {bypass} 440 950 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 900 0 0 {name=MPI mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 900 870 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 860 900 0 0 {name=l88 lab=PG}
C {devices/lab_pin.sym} 900 930 0 1 {name=l89 lab=VCM_IN}
C {devices/lab_pin.sym} 900 900 0 1 {name=l90 lab=VDD}
T {10 uA} 820 950 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 900 0 0 {name=MNI mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=1 L=4}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l91 lab=VCM_IN}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l92 lab=VCM_IN}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1280 900 0 1 {name=l94 lab=VSS}
T {long diode: VCM_IN about 0.9 V} 1200 950 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 900 0 0 {name=CVI MF=1 model=cap_mim_m3_1 spiceprefix=X W=30 L=30}
C {devices/lab_pin.sym} 1640 870 0 1 {name=l95 lab=VCM_IN}
C {devices/lab_pin.sym} 1640 930 0 1 {name=l96 lab=VSS}
T {bypass} 1580 950 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 900 0 0 {name=MR2 mult=1 nf=4 model=nfet_01v8 spiceprefix=X W=40 L=1}
C {devices/lab_pin.sym} 2040 870 0 1 {name=l97 lab=PR}
C {devices/lab_pin.sym} 2000 900 0 0 {name=l98 lab=NB}
C {devices/lab_pin.sym} 2040 930 0 1 {name=l99 lab=NR}
C {devices/lab_pin.sym} 2040 900 0 1 {name=l100 lab=VSS}
T {weak inversion at 1 uA: IR = dVgs / RR} 1960 950 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 120 1160 0 0 {name=RR mult=1 model=res_high_po spiceprefix=X W=0.35 L=180}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l101 lab=NR}
C {devices/lab_pin.sym} 120 1190 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 100 1160 0 0 {name=l103 lab=VSS}
T {IR proportional to 1/R} 60 1210 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1160 0 0 {name=MRP mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=2 L=2}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 480 1160 0 0 {name=l105 lab=PR}
C {devices/lab_pin.sym} 520 1190 0 1 {name=l106 lab=PR}
C {devices/lab_pin.sym} 520 1160 0 1 {name=l107 lab=VDD}
T {IR reference} 440 1210 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1160 0 0 {name=MRPOFF mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=1 L=0.15}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 860 1160 0 0 {name=l109 lab=EN}
C {devices/lab_pin.sym} 900 1190 0 1 {name=l110 lab=PR}
C {devices/lab_pin.sym} 900 1160 0 1 {name=l111 lab=VDD}
T {IR off when EN low} 820 1210 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1160 0 0 {name=MIR mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=2 L=2}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 1240 1160 0 0 {name=l113 lab=PR}
C {devices/lab_pin.sym} 1280 1190 0 1 {name=l114 lab=IR}
C {devices/lab_pin.sym} 1280 1160 0 1 {name=l115 lab=VDD}
T {1:1 into invsqrt} 1200 1210 0 0 0.20 0.20 {}
C {devices/capa.sym} 1640 1160 0 0 {name=CWB m=1 value=5f}
C {devices/lab_pin.sym} 1640 1130 0 1 {name=l116 lab=NB}
C {devices/lab_pin.sym} 1640 1190 0 1 {name=l117 lab=VSS}
T {wire-load estimate} 1580 1210 0 0 0.20 0.20 {}
C {devices/capa.sym} 2020 1160 0 0 {name=CWG m=1 value=5f}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l118 lab=PG}
C {devices/lab_pin.sym} 2020 1190 0 1 {name=l119 lab=VDD}
T {wire-load estimate} 1960 1210 0 0 0.20 0.20 {}
