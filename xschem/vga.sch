v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled quad VGA core} 0 -300 0 0 0.60 0.60 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=GP1}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=GN1}
C {devices/ipin.sym} 0 -120 0 0 {name=p5 lab=GP2}
C {devices/ipin.sym} 0 -100 0 0 {name=p6 lab=GN2}
C {devices/opin.sym} 0 -80 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} 0 -60 0 0 {name=p8 lab=OUTN}
C {devices/iopin.sym} 0 -40 0 0 {name=p9 lab=SP}
C {devices/iopin.sym} 0 -20 0 0 {name=p10 lab=SN}
C {devices/opin.sym} 0 0 0 0 {name=p11 lab=MID}
C {devices/ipin.sym} 0 20 0 0 {name=p12 lab=IBP}
C {devices/ipin.sym} 0 40 0 0 {name=p13 lab=PC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 300 0 0 {name=MQ1 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=25 L=1}
C {devices/lab_pin.sym} 900 270 0 1 {name=l9 lab=OUTN}
C {devices/lab_pin.sym} 860 300 0 0 {name=l10 lab=GP1}
C {devices/lab_pin.sym} 900 330 0 1 {name=l11 lab=SP}
C {devices/lab_pin.sym} 900 300 0 1 {name=l12 lab=SP}
T {Vov 0.33 V at Ig/4 with 0.5 gate division} 820 350 0 0 0.20 0.20 {}
T {nf 4: two halves of 2 fingers, ABBA in its well} 820 370 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 300 0 0 {name=MQ2 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=25 L=1}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l14 lab=GN1}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l15 lab=SP}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l16 lab=SP}
T {L 1 um: DIBL gds flat in steering at Vds 0.7 V} 1200 350 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 300 0 0 {name=MQ3 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=25 L=1}
C {devices/lab_pin.sym} 1660 270 0 1 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l18 lab=GP2}
C {devices/lab_pin.sym} 1660 330 0 1 {name=l19 lab=SN}
C {devices/lab_pin.sym} 1660 300 0 1 {name=l20 lab=SN}
T {body to source (deep n-well)} 1580 350 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 300 0 0 {name=MQ4 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=25 L=1}
C {devices/lab_pin.sym} 2040 270 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l22 lab=GN2}
C {devices/lab_pin.sym} 2040 330 0 1 {name=l23 lab=SN}
C {devices/lab_pin.sym} 2040 300 0 1 {name=l24 lab=SN}
T {Cgd 6.4 fF + 1.2 fF drawn, neutralised by MN1..MN4} 1960 350 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 1340 0 0 {name=RLP mult=1 model=res_high_po spiceprefix=X W=0.35 L=100}
C {devices/lab_pin.sym} 880 1310 0 1 {name=l96 lab=OUTP}
C {devices/lab_pin.sym} 880 1370 0 1 {name=l97 lab=MID}
C {devices/lab_pin.sym} 860 1340 0 0 {name=l98 lab=VSS}
T {Ro 93 kohm, no DC current} 820 1390 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1340 0 0 {name=RLN mult=1 model=res_high_po spiceprefix=X W=0.35 L=100}
C {devices/lab_pin.sym} 1260 1310 0 1 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 1260 1370 0 1 {name=l100 lab=MID}
C {devices/lab_pin.sym} 1240 1340 0 0 {name=l101 lab=VSS}
T {MID senses the output CM} 1200 1390 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1340 0 0 {name=MA1 mult=1 nf=20 model=pfet_01v8 spiceprefix=X W=190 L=1}
C {devices/lab_pin.sym} 1660 1310 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1620 1340 0 0 {name=l103 lab=IBP}
C {devices/lab_pin.sym} 1660 1370 0 1 {name=l104 lab=OUTP}
C {devices/lab_pin.sym} 1660 1340 0 1 {name=l105 lab=VDD}
T {fixed absorber 0.55 mA, Vdsat 0.26 V} 1580 1390 0 0 0.20 0.20 {}
T {nf 20: two halves of 10, common centroid with MA2} 1580 1410 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1340 0 0 {name=MA2 mult=1 nf=20 model=pfet_01v8 spiceprefix=X W=190 L=1}
C {devices/lab_pin.sym} 2040 1310 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 2000 1340 0 0 {name=l107 lab=IBP}
C {devices/lab_pin.sym} 2040 1370 0 1 {name=l108 lab=OUTN}
C {devices/lab_pin.sym} 2040 1340 0 1 {name=l109 lab=VDD}
T {L 1 um: gds 25 uS against 37 fF} 1960 1390 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1600 0 0 {name=MB1 mult=1 nf=8 model=pfet_01v8 spiceprefix=X W=60 L=1}
C {devices/lab_pin.sym} 140 1570 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 100 1600 0 0 {name=l111 lab=PC}
C {devices/lab_pin.sym} 140 1630 0 1 {name=l112 lab=OUTP}
C {devices/lab_pin.sym} 140 1600 0 1 {name=l113 lab=VDD}
T {controlled absorber, nominal 0.1 mA} 60 1650 0 0 0.20 0.20 {}
T {nf 8: two halves of 4, sources at both ends} 60 1670 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1600 0 0 {name=MB2 mult=1 nf=8 model=pfet_01v8 spiceprefix=X W=60 L=1}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l115 lab=PC}
C {devices/lab_pin.sym} 520 1630 0 1 {name=l116 lab=OUTN}
C {devices/lab_pin.sym} 520 1600 0 1 {name=l117 lab=VDD}
T {range 0 to 0.25 mA covers the ratio spread} 440 1650 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 1900 0 0 {name=MN1 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=24 L=0.45}
C {devices/lab_pin.sym} 140 1870 0 1 {name=l200 lab=OUTP}
C {devices/lab_pin.sym} 100 1900 0 0 {name=l201 lab=GP1}
C {devices/lab_pin.sym} 140 1930 0 1 {name=l202 lab=OUTP}
C {devices/lab_pin.sym} 140 1900 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1900 0 0 {name=MN2 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=24 L=0.45}
C {devices/lab_pin.sym} 520 1870 0 1 {name=l204 lab=OUTN}
C {devices/lab_pin.sym} 480 1900 0 0 {name=l205 lab=GN1}
C {devices/lab_pin.sym} 520 1930 0 1 {name=l206 lab=OUTN}
C {devices/lab_pin.sym} 520 1900 0 1 {name=l207 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1900 0 0 {name=MN3 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=24 L=0.45}
C {devices/lab_pin.sym} 900 1870 0 1 {name=l208 lab=OUTN}
C {devices/lab_pin.sym} 860 1900 0 0 {name=l209 lab=GP2}
C {devices/lab_pin.sym} 900 1930 0 1 {name=l210 lab=OUTN}
C {devices/lab_pin.sym} 900 1900 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1900 0 0 {name=MN4 mult=1 nf=4 model=nfet_01v8_lvt spiceprefix=X W=24 L=0.45}
C {devices/lab_pin.sym} 1280 1870 0 1 {name=l212 lab=OUTP}
C {devices/lab_pin.sym} 1240 1900 0 0 {name=l213 lab=GN2}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l214 lab=OUTP}
C {devices/lab_pin.sym} 1280 1900 0 1 {name=l215 lab=VSS}
T {MOS neutralisers: gate on the quad gate, drain and source on the opposite output, body VSS} 60 1970 0 0 0.20 0.20 {}
T {Their overlap and weak-inversion gate charge follow the quad over process, supply and temperature, where a MIM did not} 60 1990 0 0 0.20 0.20 {}
T {W 24: small-signal phase over the gain range within 0.5 deg at six crossings (extracted core; chain AM-PM 0.21 to 0.67 deg); wider, the output is no longer one pole for the model} 60 2010 0 0 0.20 0.20 {}
T {L 0.45 sets the share of channel charge; nf 4: fingers near the quad width} 60 2030 0 0 0.20 0.20 {}
