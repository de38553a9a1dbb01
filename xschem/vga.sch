v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled quad VGA} 0 -300 0 0 0.60 0.60 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=GP}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=GN}
C {devices/opin.sym} 0 -120 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 0 -100 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} 0 -80 0 0 {name=p7 lab=VCP}
C {devices/ipin.sym} 0 -60 0 0 {name=p8 lab=VCN}
C {devices/ipin.sym} 0 -40 0 0 {name=p9 lab=IBT}
C {devices/opin.sym} 0 -20 0 0 {name=p10 lab=IBP}
T {Gain = alpha Vc with Vc = VCP - VCN; quad MQ1..MQ4 cross-coupled so Cgd cancels at each output.} 300 -250 0 0 0.25 0.25 {}
T {Output CM held at VREF by MCM1/MCM2 and MB1/MB2; MA1/MA2 carry the bulk of Ig/2.} 300 -225 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 120 0 0 {name=MTD mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=2.16 L=0.5}
C {devices/lab_pin.sym} 140 90 0 1 {name=l11 lab=IBT}
C {devices/lab_pin.sym} 100 120 0 0 {name=l12 lab=IBT}
C {devices/lab_pin.sym} 140 150 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 140 120 0 1 {name=l14 lab=VSS}
T {tail reference, 10 uA} 60 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=MT mult=1 nf=24 model=nfet_01v8 spiceprefix=X W=240 L=0.5}
C {devices/lab_pin.sym} 520 90 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 480 120 0 0 {name=l16 lab=IBT}
C {devices/lab_pin.sym} 520 150 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 520 120 0 1 {name=l18 lab=VSS}
T {Ig 1.2 mA, Vdsat 0.1 V for 0.2 V tail} 440 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 120 0 0 {name=MC1 mult=1 nf=8 model=nfet_01v8 spiceprefix=X W=80 L=0.5}
C {devices/lab_pin.sym} 900 90 0 1 {name=l19 lab=SP}
C {devices/lab_pin.sym} 860 120 0 0 {name=l20 lab=VCP}
C {devices/lab_pin.sym} 900 150 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 900 120 0 1 {name=l22 lab=VSS}
T {steers Ig, linear gain up to Vc 0.3 V} 820 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 120 0 0 {name=MC2 mult=1 nf=8 model=nfet_01v8 spiceprefix=X W=80 L=0.5}
C {devices/lab_pin.sym} 1280 90 0 1 {name=l23 lab=SN}
C {devices/lab_pin.sym} 1240 120 0 0 {name=l24 lab=VCN}
C {devices/lab_pin.sym} 1280 150 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 1280 120 0 1 {name=l26 lab=VSS}
T {matched to MC1} 1200 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 120 0 0 {name=MQ1 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=20 L=1.5}
C {devices/lab_pin.sym} 1660 90 0 1 {name=l27 lab=OUTN}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l28 lab=GP}
C {devices/lab_pin.sym} 1660 150 0 1 {name=l29 lab=SP}
C {devices/lab_pin.sym} 1660 120 0 1 {name=l30 lab=VSS}
T {Vov 0.43 V at Ig/4: HD3 < 1 % at 125 mV gates} 1580 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 120 0 0 {name=MQ2 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=20 L=1.5}
C {devices/lab_pin.sym} 2040 90 0 1 {name=l31 lab=OUTP}
C {devices/lab_pin.sym} 2000 120 0 0 {name=l32 lab=GN}
C {devices/lab_pin.sym} 2040 150 0 1 {name=l33 lab=SP}
C {devices/lab_pin.sym} 2040 120 0 1 {name=l34 lab=VSS}
T {lvt: keeps VCM_Q under VDD - 0.2 V} 1960 170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 380 0 0 {name=MQ3 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=20 L=1.5}
C {devices/lab_pin.sym} 140 350 0 1 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 100 380 0 0 {name=l36 lab=GP}
C {devices/lab_pin.sym} 140 410 0 1 {name=l37 lab=SN}
C {devices/lab_pin.sym} 140 380 0 1 {name=l38 lab=VSS}
T {cross-coupled: equal Cgd on each output} 60 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 380 0 0 {name=MQ4 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=20 L=1.5}
C {devices/lab_pin.sym} 520 350 0 1 {name=l39 lab=OUTN}
C {devices/lab_pin.sym} 480 380 0 0 {name=l40 lab=GN}
C {devices/lab_pin.sym} 520 410 0 1 {name=l41 lab=SN}
C {devices/lab_pin.sym} 520 380 0 1 {name=l42 lab=VSS}
T {L 1.5 um for ro against Ro} 440 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 380 0 0 {name=RLP mult=1 model=res_high_po spiceprefix=X W=1 L=60}
C {devices/lab_pin.sym} 880 350 0 1 {name=l43 lab=OUTP}
C {devices/lab_pin.sym} 880 410 0 1 {name=l44 lab=MID}
C {devices/lab_pin.sym} 860 380 0 0 {name=l45 lab=VSS}
T {Ro 20 kohm, no DC current} 820 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1260 380 0 0 {name=RLN mult=1 model=res_high_po spiceprefix=X W=1 L=60}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l46 lab=OUTN}
C {devices/lab_pin.sym} 1260 410 0 1 {name=l47 lab=MID}
C {devices/lab_pin.sym} 1240 380 0 0 {name=l48 lab=VSS}
T {MID senses the output CM} 1200 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 380 0 0 {name=MPD mult=1 nf=1 model=pfet_01v8 spiceprefix=X W=4.65 L=2}
C {devices/lab_pin.sym} 1660 350 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l50 lab=IBP}
C {devices/lab_pin.sym} 1660 410 0 1 {name=l51 lab=IBP}
C {devices/lab_pin.sym} 1660 380 0 1 {name=l52 lab=VDD}
T {absorber reference, 10 uA} 1580 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 380 0 0 {name=MA1 mult=1 nf=26 model=pfet_01v8 spiceprefix=X W=260 L=2}
C {devices/lab_pin.sym} 2040 350 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 2000 380 0 0 {name=l54 lab=IBP}
C {devices/lab_pin.sym} 2040 410 0 1 {name=l55 lab=OUTP}
C {devices/lab_pin.sym} 2040 380 0 1 {name=l56 lab=VDD}
T {fixed absorber 0.83 Ig/2, L 2 um for ro} 1960 430 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 640 0 0 {name=MA2 mult=1 nf=26 model=pfet_01v8 spiceprefix=X W=260 L=2}
C {devices/lab_pin.sym} 140 610 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 100 640 0 0 {name=l58 lab=IBP}
C {devices/lab_pin.sym} 140 670 0 1 {name=l59 lab=OUTN}
C {devices/lab_pin.sym} 140 640 0 1 {name=l60 lab=VDD}
T {matched to MA1} 60 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 640 0 0 {name=MREF mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=2.16 L=0.5}
C {devices/lab_pin.sym} 520 610 0 1 {name=l61 lab=VREF}
C {devices/lab_pin.sym} 480 640 0 0 {name=l62 lab=IBT}
C {devices/lab_pin.sym} 520 670 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 520 640 0 1 {name=l64 lab=VSS}
T {10 uA into RREF} 440 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 640 0 0 {name=RREF mult=1 model=res_high_po spiceprefix=X W=1 L=120}
C {devices/lab_pin.sym} 880 610 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 880 670 0 1 {name=l66 lab=VREF}
C {devices/lab_pin.sym} 860 640 0 0 {name=l67 lab=VSS}
T {CM target VDD - 0.39 V} 820 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=MCT mult=1 nf=2 model=nfet_01v8 spiceprefix=X W=4 L=0.5}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l68 lab=CMS}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l69 lab=IBT}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l71 lab=VSS}
T {CM amplifier tail 20 uA} 1200 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 640 0 0 {name=MCM1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=0.5}
C {devices/lab_pin.sym} 1660 610 0 1 {name=l72 lab=PC}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l73 lab=VREF}
C {devices/lab_pin.sym} 1660 670 0 1 {name=l74 lab=CMS}
C {devices/lab_pin.sym} 1660 640 0 1 {name=l75 lab=VSS}
T {CM pair} 1580 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 640 0 0 {name=MCM2 mult=1 nf=1 model=nfet_01v8 spiceprefix=X W=4 L=0.5}
C {devices/lab_pin.sym} 2040 610 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 2000 640 0 0 {name=l77 lab=MID}
C {devices/lab_pin.sym} 2040 670 0 1 {name=l78 lab=CMS}
C {devices/lab_pin.sym} 2040 640 0 1 {name=l79 lab=VSS}
T {MID high: less absorber current} 1960 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 900 0 0 {name=MBD mult=1 nf=1 model=pfet_01v8_lvt spiceprefix=X W=4.8 L=2}
C {devices/lab_pin.sym} 140 870 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 100 900 0 0 {name=l81 lab=PC}
C {devices/lab_pin.sym} 140 930 0 1 {name=l82 lab=PC}
C {devices/lab_pin.sym} 140 900 0 1 {name=l83 lab=VDD}
T {controlled absorber reference} 60 950 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 900 0 0 {name=MB1 mult=1 nf=4 model=pfet_01v8_lvt spiceprefix=X W=48 L=2}
C {devices/lab_pin.sym} 520 870 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 480 900 0 0 {name=l85 lab=PC}
C {devices/lab_pin.sym} 520 930 0 1 {name=l86 lab=OUTP}
C {devices/lab_pin.sym} 520 900 0 1 {name=l87 lab=VDD}
T {x10: 0 to 0.2 mA of trim range} 440 950 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 900 0 0 {name=MB2 mult=1 nf=4 model=pfet_01v8_lvt spiceprefix=X W=48 L=2}
C {devices/lab_pin.sym} 900 870 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 860 900 0 0 {name=l89 lab=PC}
C {devices/lab_pin.sym} 900 930 0 1 {name=l90 lab=OUTN}
C {devices/lab_pin.sym} 900 900 0 1 {name=l91 lab=VDD}
T {matched to MB1} 820 950 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 900 0 0 {name=CCM MF=1 model=cap_mim_m3_1 spiceprefix=X W=20 L=20}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l92 lab=PC}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l93 lab=VDD}
T {dominant pole of the CM loop} 1200 950 0 0 0.20 0.20 {}
C {devices/capa.sym} 1640 900 0 0 {name=CWP m=1 value=5f}
C {devices/lab_pin.sym} 1640 870 0 1 {name=l94 lab=OUTP}
C {devices/lab_pin.sym} 1640 930 0 1 {name=l95 lab=VSS}
T {wire-load estimate} 1580 950 0 0 0.20 0.20 {}
C {devices/capa.sym} 2020 900 0 0 {name=CWN m=1 value=5f}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l96 lab=OUTN}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l97 lab=VSS}
T {wire-load estimate} 1960 950 0 0 0.20 0.20 {}
