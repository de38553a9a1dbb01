v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Continuous-time slicer} 0 -200 0 0 0.6 0.6 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -300 120 0 0 {name=p3 lab=INN}
C {devices/ipin.sym} -300 160 0 0 {name=p4 lab=IB}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=EN}
C {devices/opin.sym} -300 240 0 0 {name=p6 lab=VCMS}
C {devices/opin.sym} -300 280 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB0 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l0 lab=IB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l3 lab=VSS}
T {10 uA input diode, Vov 0.15 V} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MBOFF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l4 lab=IB}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 320 330 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l7 lab=VSS}
T {mirror gate pull-down} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MENP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l8 lab=ENB}
C {devices/lab_pin.sym} 580 300 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 620 270 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 620 300 0 1 {name=l11 lab=VDD}
T {enable inverter} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MENN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l12 lab=ENB}
C {devices/lab_pin.sym} 880 300 0 0 {name=l13 lab=EN}
C {devices/lab_pin.sym} 920 330 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MT1 W=24 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l16 lab=T1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l17 lab=IB}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l19 lab=VSS}
T {120 uA tail, Vdsat 0.12 V for ss_cold; the current sets the first two stages' time constants, and with them the slicer's phase under AM at fast, 1.62 V, 70 C} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MT2 W=24 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l20 lab=T2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l21 lab=IB}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l23 lab=VSS}
T {120 uA tail, as the first stage} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MT3 W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l24 lab=T3}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l25 lab=IB}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l27 lab=VSS}
T {80 uA tail} 1740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MTR W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l28 lab=VCMS}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l29 lab=IB}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l31 lab=VSS}
T {10 uA into the CM replica} 2040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MIN1 W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l32 lab=O1N}
C {devices/lab_pin.sym} -20 600 0 0 {name=l33 lab=INP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l34 lab=T1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l35 lab=VSS}
T {lvt, 3.75 uA/um: offset 1/sqrt2 of W 8; L 0.5: low gds so that a swapped load latches} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MIN2 W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l36 lab=O1P}
C {devices/lab_pin.sym} 280 600 0 0 {name=l37 lab=INN}
C {devices/lab_pin.sym} 320 630 0 1 {name=l38 lab=T1}
C {devices/lab_pin.sym} 320 600 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MLD1 W=7.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l40 lab=O1N}
C {devices/lab_pin.sym} 580 600 0 0 {name=l41 lab=O1N}
C {devices/lab_pin.sym} 620 570 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 1 {name=l43 lab=VDD}
T {diode load} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MLD2 W=7.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 1 {name=l44 lab=O1P}
C {devices/lab_pin.sym} 880 600 0 0 {name=l45 lab=O1P}
C {devices/lab_pin.sym} 920 570 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 920 600 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MLX1 W=3.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l48 lab=O1N}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l49 lab=O1P}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l51 lab=VDD}
T {cross-coupled 0.5 of the diode: gain x2, so the stage limits fast and adds little AM-PM} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MLX2 W=3.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l52 lab=O1P}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l53 lab=O1N}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MNE1 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l56 lab=O1P}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l57 lab=INP}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l58 lab=O1P}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l59 lab=VSS}
T {3/4 of the pair's width, S=D: two overlaps, 1.5 times the pair's Cgd; the input capacitance then rises with the swing as the first stage compresses, and offsets the VGA output's own phase movement under AM (at half the pair's width it held flat; at the full width it moved the VGA's phase with a part's level spread over the gain range)} 1740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=MNE2 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l60 lab=O1N}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l61 lab=INN}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l62 lab=O1N}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M2IN1 W=8 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l64 lab=O2N}
C {devices/lab_pin.sym} -20 900 0 0 {name=l65 lab=O1P}
C {devices/lab_pin.sym} 20 930 0 1 {name=l66 lab=T2}
C {devices/lab_pin.sym} 20 900 0 1 {name=l67 lab=VSS}
T {second gain stage} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 900 0 0 {name=M2IN2 W=8 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l68 lab=O2P}
C {devices/lab_pin.sym} 280 900 0 0 {name=l69 lab=O1N}
C {devices/lab_pin.sym} 320 930 0 1 {name=l70 lab=T2}
C {devices/lab_pin.sym} 320 900 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=M2LD1 W=3.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 1 {name=l72 lab=O2N}
C {devices/lab_pin.sym} 580 900 0 0 {name=l73 lab=O2N}
C {devices/lab_pin.sym} 620 870 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 620 900 0 1 {name=l75 lab=VDD}
T {diode load} 540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 900 0 0 {name=M2LD2 W=3.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 1 {name=l76 lab=O2P}
C {devices/lab_pin.sym} 880 900 0 0 {name=l77 lab=O2P}
C {devices/lab_pin.sym} 920 870 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 920 900 0 1 {name=l79 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=M2LX1 W=1.8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l80 lab=O2N}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l81 lab=O2P}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l83 lab=VDD}
T {cross-coupled 0.5: wider band} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 900 0 0 {name=M2LX2 W=1.8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l84 lab=O2P}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l85 lab=O2N}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l87 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 900 0 0 {name=M3IN1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l88 lab=M3}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l89 lab=O2P}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l90 lab=T3}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l91 lab=VSS}
T {output crosses mid-rail at zero input} 1740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 900 0 0 {name=M3IN2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l92 lab=DS}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l93 lab=O2N}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l94 lab=T3}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M3M1 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l96 lab=M3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l97 lab=M3}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l99 lab=VDD}
T {mirror load} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=M3M2 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l100 lab=DS}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l101 lab=M3}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MOFF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l104 lab=DS}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l105 lab=ENB}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l107 lab=VSS}
T {EN low: DS low, OUT low} 540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MI1N W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l108 lab=DSB}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l109 lab=DS}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l111 lab=VSS}
T {small first inverter} 840 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MI1P W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l112 lab=DSB}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l113 lab=DS}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MI2N W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l116 lab=OUT}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l117 lab=DSB}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l119 lab=VSS}
T {drives 50 fF in 0.1 ns} 1440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MI2P W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l120 lab=OUT}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l121 lab=DSB}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l123 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=MCM W=1.8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l124 lab=VCMS}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l125 lab=VCMS}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l127 lab=VDD}
T {replica of the preamp-1 load (diode plus cross-coupled) at 1/6 current} 2040 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MCMU W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l128 lab=VCMS}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l129 lab=EN}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l131 lab=VDD}
T {EN low: VCMS to VDD} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1500 0 0 {name=CCM model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l132 lab=VCMS}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l133 lab=VSS}
T {0.45 pF bypass} 240 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1500 0 0 {name=CW1P m=1 value=2f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l134 lab=O1P}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l135 lab=VSS}
T {wire-load estimate} 540 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1500 0 0 {name=CW1N m=1 value=2f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l136 lab=O1N}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l137 lab=VSS}
T {wire-load estimate} 840 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1500 0 0 {name=CWDS m=1 value=2f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l138 lab=DS}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l139 lab=VSS}
T {wire-load estimate} 1140 1550 0 0 0.2 0.2 {}
