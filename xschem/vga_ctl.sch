v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VGA steering sinks, control replica and common-mode loop} 0 -300 0 0 0.60 0.60 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -160 0 0 {name=p3 lab=SP}
C {devices/iopin.sym} 0 -140 0 0 {name=p4 lab=SN}
C {devices/ipin.sym} 0 -120 0 0 {name=p5 lab=MID}
C {devices/opin.sym} 0 -100 0 0 {name=p6 lab=PC}
C {devices/ipin.sym} 0 -80 0 0 {name=p7 lab=VCP}
C {devices/ipin.sym} 0 -60 0 0 {name=p8 lab=VCN}
C {devices/ipin.sym} 0 -40 0 0 {name=p9 lab=IBT}
C {devices/ipin.sym} 0 -20 0 0 {name=p10 lab=IBP}
C {devices/opin.sym} 0 0 0 0 {name=p11 lab=VG1}
C {devices/opin.sym} 0 20 0 0 {name=p12 lab=VG2}
C {devices/opin.sym} 0 40 0 0 {name=p13 lab=CMO}
C {devices/ipin.sym} 0 60 0 0 {name=p14 lab=CMI}
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 0 {name=MTD mult=1 nf=4 model=nfet_01v8 spiceprefix=X W=16 L=4}
C {devices/lab_pin.sym} 140 270 0 1 {name=l1 lab=IBT}
C {devices/lab_pin.sym} 100 300 0 0 {name=l2 lab=IBT}
C {devices/lab_pin.sym} 140 330 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 140 300 0 1 {name=l4 lab=VSS}
T {10 uA NMOS reference; L 4: 0.4 mV sigma, the tail's share of the phase at the top} 60 350 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPD mult=1 nf=4 model=pfet_01v8 spiceprefix=X W=12.2 L=1}
C {devices/lab_pin.sym} 520 270 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 480 300 0 0 {name=l6 lab=IBP}
C {devices/lab_pin.sym} 520 330 0 1 {name=l7 lab=IBP}
C {devices/lab_pin.sym} 520 300 0 1 {name=l8 lab=VDD}
T {40 uA, 4 fingers: mismatch x1/2 into MA} 440 350 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 560 0 0 {name=MC1 mult=1 nf=48 model=nfet_01v8 spiceprefix=X W=480 L=0.5}
C {devices/lab_pin.sym} 140 530 0 1 {name=l25 lab=SP}
C {devices/lab_pin.sym} 100 560 0 0 {name=l26 lab=ND1}
C {devices/lab_pin.sym} 140 590 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 140 560 0 1 {name=l28 lab=VSS}
T {sink I1 = 29 x MD1, up to 1.3 mA; 48 fingers to MD1's 6} 60 610 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 560 0 0 {name=MC2 mult=1 nf=48 model=nfet_01v8 spiceprefix=X W=480 L=0.5}
C {devices/lab_pin.sym} 520 530 0 1 {name=l29 lab=SN}
C {devices/lab_pin.sym} 480 560 0 0 {name=l30 lab=ND2}
C {devices/lab_pin.sym} 520 590 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 560 0 1 {name=l32 lab=VSS}
T {Vdsat 0.15 V at full steering, Vds = ZQ; matched to MC1} 440 610 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 560 0 0 {name=MD1 mult=1 nf=6 model=nfet_01v8 spiceprefix=X W=16.8 L=0.5}
C {devices/lab_pin.sym} 900 530 0 1 {name=l33 lab=ND1}
C {devices/lab_pin.sym} 860 560 0 0 {name=l34 lab=ND1}
C {devices/lab_pin.sym} 900 590 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 900 560 0 1 {name=l36 lab=VSS}
T {sink diode, 1/29 of MC1; W L 8.4: 1.2 mV sigma, the off tail's error at the top} 820 610 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 560 0 0 {name=MD2 mult=1 nf=6 model=nfet_01v8 spiceprefix=X W=16.8 L=0.5}
C {devices/lab_pin.sym} 1280 530 0 1 {name=l37 lab=ND2}
C {devices/lab_pin.sym} 1240 560 0 0 {name=l38 lab=ND2}
C {devices/lab_pin.sym} 1280 590 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1280 560 0 1 {name=l40 lab=VSS}
T {matched to MD1} 1200 610 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 560 0 0 {name=MRT mult=1 nf=16 model=nfet_01v8 spiceprefix=X W=64 L=4}
C {devices/lab_pin.sym} 1660 530 0 1 {name=l41 lab=RT}
C {devices/lab_pin.sym} 1620 560 0 0 {name=l42 lab=IBT}
C {devices/lab_pin.sym} 1660 590 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1660 560 0 1 {name=l44 lab=VSS}
T {40 uA replica tail, Vdsat 0.13 V; L 4 with MTD} 1580 610 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 560 0 0 {name=MR1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=5 L=2}
C {devices/lab_pin.sym} 2040 530 0 1 {name=l45 lab=P1}
C {devices/lab_pin.sym} 2000 560 0 0 {name=l46 lab=VCP}
C {devices/lab_pin.sym} 2040 590 0 1 {name=l47 lab=RT}
C {devices/lab_pin.sym} 2040 560 0 1 {name=l48 lab=RT}
T {replica control pair, moderate inversion} 1960 610 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 820 0 0 {name=MR2 mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=5 L=2}
C {devices/lab_pin.sym} 140 790 0 1 {name=l49 lab=P2}
C {devices/lab_pin.sym} 100 820 0 0 {name=l50 lab=VCN}
C {devices/lab_pin.sym} 140 850 0 1 {name=l51 lab=RT}
C {devices/lab_pin.sym} 140 820 0 1 {name=l52 lab=RT}
T {W 5 L 2: law flat to Vc 0.35 V} 60 870 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 820 0 0 {name=MPL1 mult=1 nf=8 model=pfet_01v8_lvt spiceprefix=X W=128 L=2}
C {devices/lab_pin.sym} 520 790 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 480 820 0 0 {name=l54 lab=P1}
C {devices/lab_pin.sym} 520 850 0 1 {name=l55 lab=P1}
C {devices/lab_pin.sym} 520 820 0 1 {name=l56 lab=VDD}
T {lvt: keeps P1 high enough for MR1} 440 870 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 820 0 0 {name=MPL2 mult=1 nf=8 model=pfet_01v8_lvt spiceprefix=X W=128 L=2}
C {devices/lab_pin.sym} 900 790 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 860 820 0 0 {name=l58 lab=P2}
C {devices/lab_pin.sym} 900 850 0 1 {name=l59 lab=P2}
C {devices/lab_pin.sym} 900 820 0 1 {name=l60 lab=VDD}
T {L 2 um for mirror accuracy} 820 870 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 820 0 0 {name=MPS1 mult=1 nf=8 model=pfet_01v8_lvt spiceprefix=X W=128 L=2}
C {devices/lab_pin.sym} 1280 790 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1240 820 0 0 {name=l62 lab=P1}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l63 lab=ND1}
C {devices/lab_pin.sym} 1280 820 0 1 {name=l64 lab=VDD}
T {pair current into MD1} 1200 870 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 820 0 0 {name=MPG1 mult=1 nf=16 model=pfet_01v8_lvt spiceprefix=X W=256 L=2}
C {devices/lab_pin.sym} 1660 790 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1620 820 0 0 {name=l66 lab=P1}
C {devices/lab_pin.sym} 1660 850 0 1 {name=l67 lab=VG1}
C {devices/lab_pin.sym} 1660 820 0 1 {name=l68 lab=VDD}
T {twice P1 into MQR1; W 256 for Vdsat at ss_cold} 1580 870 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 820 0 0 {name=MPS2 mult=1 nf=8 model=pfet_01v8_lvt spiceprefix=X W=128 L=2}
C {devices/lab_pin.sym} 2040 790 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2000 820 0 0 {name=l70 lab=P2}
C {devices/lab_pin.sym} 2040 850 0 1 {name=l71 lab=ND2}
C {devices/lab_pin.sym} 2040 820 0 1 {name=l72 lab=VDD}
T {matched to MPS1} 1960 870 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1080 0 0 {name=MPG2 mult=1 nf=16 model=pfet_01v8_lvt spiceprefix=X W=256 L=2}
C {devices/lab_pin.sym} 140 1050 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 100 1080 0 0 {name=l74 lab=P2}
C {devices/lab_pin.sym} 140 1110 0 1 {name=l75 lab=VG2}
C {devices/lab_pin.sym} 140 1080 0 1 {name=l76 lab=VDD}
T {matched to MPG1} 60 1130 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1080 0 0 {name=MQR1 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=3.52 L=1}
C {devices/lab_pin.sym} 520 1050 0 1 {name=l77 lab=VG1}
C {devices/lab_pin.sym} 480 1080 0 0 {name=l78 lab=VG1}
C {devices/lab_pin.sym} 520 1110 0 1 {name=l79 lab=ZQ}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l80 lab=ZQ}
T {8 W/N of a quad device: density of pair 1; W L 3.5: 2.9 mV sigma on VG1} 440 1130 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1080 0 0 {name=MQR2 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=3.52 L=1}
C {devices/lab_pin.sym} 900 1050 0 1 {name=l81 lab=VG2}
C {devices/lab_pin.sym} 860 1080 0 0 {name=l82 lab=VG2}
C {devices/lab_pin.sym} 900 1110 0 1 {name=l83 lab=ZQ}
C {devices/lab_pin.sym} 900 1080 0 1 {name=l84 lab=ZQ}
T {quad device at the density of pair 2} 820 1130 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1080 0 0 {name=RZ mult=1 model=res_high_po spiceprefix=X W=0.35 L=3.3}
C {devices/lab_pin.sym} 1260 1050 0 1 {name=l85 lab=ZQ}
C {devices/lab_pin.sym} 1260 1110 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1240 1080 0 0 {name=l87 lab=VSS}
T {3.1 kohm: quad sources 0.36 V at every Vc with MQR1, MQR2 and RREF} 1200 1130 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1600 0 0 {name=MBD mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=15 L=1}
C {devices/lab_pin.sym} 900 1570 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 860 1600 0 0 {name=l119 lab=PC}
C {devices/lab_pin.sym} 900 1630 0 1 {name=l120 lab=PC}
C {devices/lab_pin.sym} 900 1600 0 1 {name=l121 lab=VDD}
T {1:4 to MB1, MB2} 820 1650 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1600 0 0 {name=MRF mult=1 nf=2 model=pfet_01v8 spiceprefix=X W=5.1 L=4}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l123 lab=XD}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l124 lab=VREF}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l125 lab=VDD}
T {3.9 uA into RREF at tt, mirrored from MXP: it follows 1/R, so CM - ZQ holds over the R corners; L 4 for matching} 1200 1650 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1640 1600 0 0 {name=RREF mult=1 model=res_high_po spiceprefix=X W=0.35 L=90}
C {devices/lab_pin.sym} 1640 1570 0 1 {name=l126 lab=VREF}
C {devices/lab_pin.sym} 1640 1630 0 1 {name=l127 lab=ZQ}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l128 lab=VSS}
T {91 kohm: CM 0.72 V above the quad sources at tt} 1580 1650 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1600 0 0 {name=MCT mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=0.84 L=2}
C {devices/lab_pin.sym} 2040 1570 0 1 {name=l129 lab=CMS}
C {devices/lab_pin.sym} 2000 1600 0 0 {name=l130 lab=IBT}
C {devices/lab_pin.sym} 2040 1630 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2040 1600 0 1 {name=l132 lab=VSS}
T {1 uA CM tail: slow loop} 1960 1650 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1860 0 0 {name=MCM1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 140 1830 0 1 {name=l133 lab=X1}
C {devices/lab_pin.sym} 100 1860 0 0 {name=l134 lab=VREF}
C {devices/lab_pin.sym} 140 1890 0 1 {name=l135 lab=CS1}
C {devices/lab_pin.sym} 140 1860 0 1 {name=l136 lab=VSS}
T {CM pair, weak inversion} 60 1910 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1860 0 0 {name=MCM2 mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l137 lab=CMO}
C {devices/lab_pin.sym} 480 1860 0 0 {name=l138 lab=MID}
C {devices/lab_pin.sym} 520 1890 0 1 {name=l139 lab=CS2}
C {devices/lab_pin.sym} 520 1860 0 1 {name=l140 lab=VSS}
T {MID high: CMO low, less absorber current} 440 1910 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 1860 0 0 {name=RCS1 mult=1 model=res_high_po spiceprefix=X W=0.35 L=350}
C {devices/lab_pin.sym} 880 1830 0 1 {name=l141 lab=CS1}
C {devices/lab_pin.sym} 880 1890 0 1 {name=l142 lab=CMS}
C {devices/lab_pin.sym} 860 1860 0 0 {name=l143 lab=VSS}
T {330 kohm: gm 2.5 uS sets the loop bandwidth} 820 1910 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1860 0 0 {name=RCS2 mult=1 model=res_high_po spiceprefix=X W=0.35 L=350}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l144 lab=CS2}
C {devices/lab_pin.sym} 1260 1890 0 1 {name=l145 lab=CMS}
C {devices/lab_pin.sym} 1240 1860 0 0 {name=l146 lab=VSS}
T {matched to RCS1} 1200 1910 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 1860 0 0 {name=MCL1 mult=1 nf=1 model=pfet_01v8_lvt spiceprefix=X W=2 L=1}
C {devices/lab_pin.sym} 1660 1830 0 1 {name=l147 lab=LS1}
C {devices/lab_pin.sym} 1620 1860 0 0 {name=l148 lab=X1}
C {devices/lab_pin.sym} 1660 1890 0 1 {name=l149 lab=X1}
C {devices/lab_pin.sym} 1660 1860 0 1 {name=l150 lab=VDD}
T {lvt mirror load, degenerated} 1580 1910 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 1860 0 0 {name=MCL2 mult=1 nf=1 model=pfet_01v8_lvt spiceprefix=X W=2 L=1}
C {devices/lab_pin.sym} 2040 1830 0 1 {name=l151 lab=LS2}
C {devices/lab_pin.sym} 2000 1860 0 0 {name=l152 lab=X1}
C {devices/lab_pin.sym} 2040 1890 0 1 {name=l153 lab=CMO}
C {devices/lab_pin.sym} 2040 1860 0 1 {name=l154 lab=VDD}
T {CMO is the high-impedance node} 1960 1910 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2120 0 0 {name=CY MF=1 model=cap_mim_m3_1 spiceprefix=X W=72 L=72}
C {devices/lab_pin.sym} 120 2090 0 1 {name=l155 lab=CYT}
C {devices/lab_pin.sym} 120 2150 0 1 {name=l156 lab=VSS}
T {10 pF: dominant pole of the CM loop} 60 2170 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 2120 0 0 {name=RZC mult=1 model=res_high_po spiceprefix=X W=0.35 L=3}
C {devices/lab_pin.sym} 880 2090 0 1 {name=l425 lab=CMO}
C {devices/lab_pin.sym} 880 2150 0 1 {name=l426 lab=CYT}
C {devices/lab_pin.sym} 860 2120 0 0 {name=l427 lab=VSS}
T {2.8 kohm in series with CY: a zero near 5 MHz, which restores the phase that the control path's own response takes near unity gain in the top third of the control range, where the inverse square root is steepest} 820 2170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2120 0 0 {name=MX mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=10 L=1}
C {devices/lab_pin.sym} 520 2090 0 1 {name=l157 lab=PC}
C {devices/lab_pin.sym} 480 2120 0 0 {name=l158 lab=CMI}
C {devices/lab_pin.sym} 520 2150 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 520 2120 0 1 {name=l160 lab=VSS}
T {CMI sets the controlled absorber current} 440 2170 0 0 0.20 0.20 {}
C {devices/capa.sym} 880 2380 0 0 {name=CWSP m=1 value=5f}
C {devices/lab_pin.sym} 880 2350 0 1 {name=l301 lab=SP}
C {devices/lab_pin.sym} 880 2410 0 1 {name=l302 lab=VSS}
T {wire-load estimate, sink to quad} 820 2430 0 0 0.20 0.20 {}
C {devices/capa.sym} 1260 2380 0 0 {name=CWSN m=1 value=5f}
C {devices/lab_pin.sym} 1260 2350 0 1 {name=l303 lab=SN}
C {devices/lab_pin.sym} 1260 2410 0 1 {name=l304 lab=VSS}
T {wire-load estimate, sink to quad} 1200 2430 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1860 0 0 {name=RLD1 mult=1 model=res_high_po spiceprefix=X W=0.35 L=200}
C {devices/lab_pin.sym} 2400 1830 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 2400 1890 0 1 {name=l162 lab=LS1}
C {devices/lab_pin.sym} 2380 1860 0 0 {name=l163 lab=VSS}
T {190 kohm: load mismatch no longer gained up by the degenerated pair} 2340 1910 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2780 1860 0 0 {name=RLD2 mult=1 model=res_high_po spiceprefix=X W=0.35 L=200}
C {devices/lab_pin.sym} 2780 1830 0 1 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 2780 1890 0 1 {name=l165 lab=LS2}
C {devices/lab_pin.sym} 2760 1860 0 0 {name=l166 lab=VSS}
T {matched to RLD1} 2720 1910 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 2640 0 0 {name=MSP mult=1 nf=1 model=pfet_01v8_lvt spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 140 2610 0 1 {name=l401 lab=MID}
C {devices/lab_pin.sym} 100 2640 0 0 {name=l402 lab=VREF}
C {devices/lab_pin.sym} 140 2670 0 1 {name=l403 lab=SLEWDN}
C {devices/lab_pin.sym} 140 2640 0 1 {name=l404 lab=VDD}
T {slew aid: on only with MID 0.4 V over VREF} 60 2690 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2640 0 0 {name=MSD mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=1 L=1}
C {devices/lab_pin.sym} 520 2610 0 1 {name=l405 lab=SLEWDN}
C {devices/lab_pin.sym} 480 2640 0 0 {name=l406 lab=SLEWDN}
C {devices/lab_pin.sym} 520 2670 0 1 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 520 2640 0 1 {name=l408 lab=VSS}
T {slew aid mirror} 440 2690 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2640 0 0 {name=MSN mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 900 2610 0 1 {name=l409 lab=CMO}
C {devices/lab_pin.sym} 860 2640 0 0 {name=l410 lab=SLEWDN}
C {devices/lab_pin.sym} 900 2670 0 1 {name=l411 lab=VSS}
C {devices/lab_pin.sym} 900 2640 0 1 {name=l412 lab=VSS}
T {x4: discharges CY from the EN-low state} 820 2690 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 2640 0 0 {name=MSQ mult=1 nf=1 model=nfet_01v8_lvt spiceprefix=X W=4 L=1}
C {devices/lab_pin.sym} 1280 2610 0 1 {name=l413 lab=SLEWUP}
C {devices/lab_pin.sym} 1240 2640 0 0 {name=l414 lab=VREF}
C {devices/lab_pin.sym} 1280 2670 0 1 {name=l415 lab=MID}
C {devices/lab_pin.sym} 1280 2640 0 1 {name=l416 lab=VSS}
T {slew aid: on only with MID 0.4 V under VREF} 1200 2690 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2640 0 0 {name=MSE mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=2 L=1}
C {devices/lab_pin.sym} 1660 2610 0 1 {name=l417 lab=VDD}
C {devices/lab_pin.sym} 1620 2640 0 0 {name=l418 lab=SLEWUP}
C {devices/lab_pin.sym} 1660 2670 0 1 {name=l419 lab=SLEWUP}
C {devices/lab_pin.sym} 1660 2640 0 1 {name=l420 lab=VDD}
T {slew aid mirror} 1580 2690 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2640 0 0 {name=MSF mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=8 L=1}
C {devices/lab_pin.sym} 2040 2610 0 1 {name=l421 lab=VDD}
C {devices/lab_pin.sym} 2000 2640 0 0 {name=l422 lab=SLEWUP}
C {devices/lab_pin.sym} 2040 2670 0 1 {name=l423 lab=CMO}
C {devices/lab_pin.sym} 2040 2640 0 1 {name=l424 lab=VDD}
T {x4: charges CY; both aids off in the levelled state} 1960 2690 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 3160 1600 0 0 {name=RV mult=1 model=res_high_po spiceprefix=X W=0.35 L=180}
C {devices/lab_pin.sym} 3160 1570 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 3160 1630 0 1 {name=l168 lab=VREF}
C {devices/lab_pin.sym} 3140 1600 0 0 {name=l169 lab=VSS}
T {2 x RREF: VREF takes a third of the supply change} 3100 1650 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 3000 0 0 {name=MXS mult=1 nf=16 model=nfet_01v8 spiceprefix=X W=64 L=4}
C {devices/lab_pin.sym} 140 2970 0 1 {name=l428 lab=XD}
C {devices/lab_pin.sym} 100 3000 0 0 {name=l429 lab=IBT}
C {devices/lab_pin.sym} 140 3030 0 1 {name=l430 lab=XS}
C {devices/lab_pin.sym} 140 3000 0 1 {name=l431 lab=VSS}
T {CM reference current: Vgs(MTD) - Vgs(MXS) across RX; 4 x MTD at 0.4 of its current, weak inversion, so it rises with temperature} 60 3050 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1640 3000 0 0 {name=RX mult=1 model=res_high_po spiceprefix=X W=0.35 L=26}
C {devices/lab_pin.sym} 1640 2970 0 1 {name=l432 lab=XS}
C {devices/lab_pin.sym} 1640 3030 0 1 {name=l433 lab=VSS}
C {devices/lab_pin.sym} 1620 3000 0 0 {name=l434 lab=VSS}
T {26 um: 3.9 uA at tt; res_high_po like RREF and RV, so I x (RV || RREF) does not move with the R corner} 1580 3050 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3000 0 0 {name=MXP mult=1 nf=2 model=pfet_01v8 spiceprefix=X W=5.1 L=4}
C {devices/lab_pin.sym} 1280 2970 0 1 {name=l435 lab=VDD}
C {devices/lab_pin.sym} 1240 3000 0 0 {name=l436 lab=XD}
C {devices/lab_pin.sym} 1280 3030 0 1 {name=l437 lab=XD}
C {devices/lab_pin.sym} 1280 3000 0 1 {name=l438 lab=VDD}
T {diode matched to MRF} 1200 3050 0 0 0.20 0.20 {}
