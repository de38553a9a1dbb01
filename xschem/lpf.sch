v {xschem version=3.4.5 file_version=1.2}
T {Current-mode low-pass filter} 0 -200 0 0 0.6 0.6 {}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 0 {name=p0 lab=VDD}
C {iopin.sym} 120 -100 0 0 {name=p1 lab=VSS}
C {ipin.sym} 240 -100 0 0 {name=p2 lab=ISQ}
C {ipin.sym} 360 -100 0 0 {name=p3 lab=IREF}
C {opin.sym} 480 -100 0 0 {name=p4 lab=IF}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MD1
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l0D lab=ISQ}
C {lab_pin.sym} -20 100 0 0 {name=l0G lab=ISQ}
C {lab_pin.sym} 20 130 0 0 {name=l0S lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l0B lab=VSS}
T {diode, Vov about 0.35 V} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R1
W=0.35
L=570
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l1P lab=ISQ}
C {lab_pin.sym} 400 130 0 0 {name=l1M lab=fsq}
C {lab_pin.sym} 380 100 0 0 {name=l1B lab=VSS}
T {over 30/gm of MD1} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l2c0 lab=fsq}
C {lab_pin.sym} 800 130 0 0 {name=l2c1 lab=VSS}
T {corner 192 kHz with R1 and 1/gm} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MM1
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 0 {name=l3D lab=IF}
C {lab_pin.sym} 1180 100 0 0 {name=l3G lab=fsq}
C {lab_pin.sym} 1220 130 0 0 {name=l3S lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l3B lab=VSS}
T {sinks filtered Isq from IF; gate 1.4 % of C1} 1260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MD2
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 70 0 0 {name=l4D lab=IREF}
C {lab_pin.sym} 1580 100 0 0 {name=l4G lab=IREF}
C {lab_pin.sym} 1620 130 0 0 {name=l4S lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l4B lab=VSS}
T {reference branch, as MD1} 1660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R2
W=0.35
L=570
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l5P lab=IREF}
C {lab_pin.sym} 0 430 0 0 {name=l5M lab=fref}
C {lab_pin.sym} -20 400 0 0 {name=l5B lab=VSS}
T {as R1} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l6c0 lab=fref}
C {lab_pin.sym} 400 430 0 0 {name=l6c1 lab=VSS}
T {as C1} 460 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MM2
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l7D lab=d2}
C {lab_pin.sym} 780 400 0 0 {name=l7G lab=fref}
C {lab_pin.sym} 820 430 0 0 {name=l7S lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l7B lab=VSS}
T {as MM1, drain held at V(IF)} 860 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MP2
W=16
L=2
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l8S lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l8G lab=pg}
C {lab_pin.sym} 1220 430 0 0 {name=l8D lab=d2}
C {lab_pin.sym} 1220 400 0 0 {name=l8B lab=VDD}
T {filtered Iref at the Vds of MP1; Vov 0.15 V keeps pg high enough for the amplifier} 1260 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MP1
W=16
L=2
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 0 {name=l9S lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l9G lab=pg}
C {lab_pin.sym} 1620 430 0 0 {name=l9D lab=IF}
C {lab_pin.sym} 1620 400 0 0 {name=l9B lab=VDD}
T {sources filtered Iref into IF} 1660 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MA1
W=4
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l10D lab=pg}
C {lab_pin.sym} -20 700 0 0 {name=l10G lab=IF}
C {lab_pin.sym} 20 730 0 0 {name=l10S lab=t}
C {lab_pin.sym} 20 700 0 0 {name=l10B lab=VSS}
T {amplifier: holds d2 at V(IF), so MM2 and MP2 see the Vds of MM1 and MP1} 60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MA2
W=4
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 0 {name=l11D lab=o2}
C {lab_pin.sym} 380 700 0 0 {name=l11G lab=d2}
C {lab_pin.sym} 420 730 0 0 {name=l11S lab=t}
C {lab_pin.sym} 420 700 0 0 {name=l11B lab=VSS}
T {as MA1} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=MO2
W=0.42
L=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 0 {name=l12S lab=VDD}
C {lab_pin.sym} 780 700 0 0 {name=l12G lab=o2}
C {lab_pin.sym} 820 730 0 0 {name=l12D lab=o2}
C {lab_pin.sym} 820 700 0 0 {name=l12B lab=VDD}
T {load diode at the current density of MP2: no offset} 860 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 700 0 0 {name=MO1
W=0.42
L=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l13S lab=VDD}
C {lab_pin.sym} 1180 700 0 0 {name=l13G lab=o2}
C {lab_pin.sym} 1220 730 0 0 {name=l13D lab=pg}
C {lab_pin.sym} 1220 700 0 0 {name=l13B lab=VDD}
T {load, as MO2} 1260 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 700 0 0 {name=MT
W=4
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 670 0 0 {name=l14D lab=t}
C {lab_pin.sym} 1580 700 0 0 {name=l14G lab=b4}
C {lab_pin.sym} 1620 730 0 0 {name=l14S lab=VSS}
C {lab_pin.sym} 1620 700 0 0 {name=l14B lab=VSS}
T {tail, about 0.5 uA} 1660 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MB1
W=0.5
L=16
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l15D lab=b1}
C {lab_pin.sym} -20 1000 0 0 {name=l15G lab=IREF}
C {lab_pin.sym} 20 1030 0 0 {name=l15S lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l15B lab=VSS}
T {bias from the reference diode, 0.5 uA} 60 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MB2
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 0 {name=l16S lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l16G lab=b1}
C {lab_pin.sym} 420 1030 0 0 {name=l16D lab=b1}
C {lab_pin.sym} 420 1000 0 0 {name=l16B lab=VDD}
T {bias diode} 460 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MB3
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 970 0 0 {name=l17S lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l17G lab=b1}
C {lab_pin.sym} 820 1030 0 0 {name=l17D lab=b4}
C {lab_pin.sym} 820 1000 0 0 {name=l17B lab=VDD}
T {bias mirror} 860 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MB4
W=4
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 0 {name=l18D lab=b4}
C {lab_pin.sym} 1180 1000 0 0 {name=l18G lab=b4}
C {lab_pin.sym} 1220 1030 0 0 {name=l18S lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l18B lab=VSS}
T {low-Vov diode for the tail} 1260 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l19c0 lab=pg}
C {lab_pin.sym} 1600 1030 0 0 {name=l19c1 lab=VDD}
T {dominant pole: IF also moves with pg, so no Miller cap} 1660 940 0 0 0.25 0.25 {}
C {capa.sym} 0 1300 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 1270 0 0 {name=l20p lab=fsq}
C {lab_pin.sym} 0 1330 0 0 {name=l20m lab=VSS}
T {wire load estimate} 60 1240 0 0 0.25 0.25 {}
C {capa.sym} 400 1300 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 400 1270 0 0 {name=l21p lab=fref}
C {lab_pin.sym} 400 1330 0 0 {name=l21m lab=VSS}
T {wire load estimate} 460 1240 0 0 0.25 0.25 {}
C {capa.sym} 800 1300 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 1270 0 0 {name=l22p lab=IF}
C {lab_pin.sym} 800 1330 0 0 {name=l22m lab=VSS}
T {wire load estimate} 860 1240 0 0 0.25 0.25 {}
C {capa.sym} 1200 1300 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 1270 0 0 {name=l23p lab=d2}
C {lab_pin.sym} 1200 1330 0 0 {name=l23m lab=VSS}
T {wire load estimate} 1260 1240 0 0 0.25 0.25 {}
C {capa.sym} 1600 1300 0 0 {name=CW5 m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1600 1270 0 0 {name=l24p lab=pg}
C {lab_pin.sym} 1600 1330 0 0 {name=l24m lab=VSS}
T {wire load estimate} 1660 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MCL1
W=1
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 0 {name=l30D lab=IF}
C {lab_pin.sym} -20 1600 0 0 {name=l30G lab=IF}
C {lab_pin.sym} 20 1630 0 0 {name=l30S lab=cl}
C {lab_pin.sym} 20 1600 0 0 {name=l30B lab=VSS}
T {IF clamp: off below 1 V, leaks pA} 60 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MCL2
W=1
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1570 0 0 {name=l31D lab=cl}
C {lab_pin.sym} 380 1600 0 0 {name=l31G lab=cl}
C {lab_pin.sym} 420 1630 0 0 {name=l31S lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l31B lab=VSS}
T {second clamp diode} 460 1540 0 0 0.25 0.25 {}
