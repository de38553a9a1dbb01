v {xschem version=3.4.5 file_version=1.2}
T {Squarer} 0 -200 0 0 0.6 0.6 {}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 0 {name=p0 lab=VDD}
C {iopin.sym} 120 -100 0 0 {name=p1 lab=VSS}
C {ipin.sym} 240 -100 0 0 {name=p2 lab=INP}
C {ipin.sym} 360 -100 0 0 {name=p3 lab=INN}
C {iopin.sym} 480 -100 0 0 {name=p4 lab=IB}
C {opin.sym} 600 -100 0 0 {name=p5 lab=ISQ}
C {opin.sym} 720 -100 0 0 {name=p6 lab=IREF}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MB
W=1600
L=1
nf=80
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l0S lab=csb}
C {lab_pin.sym} -20 100 0 0 {name=l0G lab=ib1}
C {lab_pin.sym} 20 130 0 0 {name=l0D lab=ib1}
C {lab_pin.sym} 20 100 0 0 {name=l0B lab=VDD}
T {bias diode: four devices' worth at 4 I0 = IB (25 uA), so ib1 slews the 40 pF of couplings in 2 us at enable, not 8} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=RSB
W=20
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l1P lab=VDD}
C {lab_pin.sym} 400 130 0 0 {name=l1M lab=csb}
C {lab_pin.sym} 380 100 0 0 {name=l1B lab=VSS}
T {half RS1 at twice the pair's current: the same drop} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=RC
W=1.4
L=35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 70 0 0 {name=l2P lab=ib1}
C {lab_pin.sym} 800 130 0 0 {name=l2M lab=IB}
C {lab_pin.sym} 780 100 0 0 {name=l2B lab=VSS}
T {0.2 V at 25 uA: cascode gates below ib1, 0.14 V across each device} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CB model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l3c0 lab=ib1}
C {lab_pin.sym} 1200 130 0 0 {name=l3c1 lab=VDD}
T {2 pF: holds ib1 against the carrier through the gate resistors} 1260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=CBC model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l4c0 lab=IB}
C {lab_pin.sym} 1600 130 0 0 {name=l4c1 lab=VDD}
T {1 pF: holds the cascode gates against the 80 MHz ripple on Cgd} 1660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RBP
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l5P lab=gp}
C {lab_pin.sym} 0 430 0 0 {name=l5M lab=ib1}
C {lab_pin.sym} -20 400 0 0 {name=l5B lab=VSS}
T {18.6 kohm: 0.2 us with CCP; at 186 kohm the gates' dc crept 0.5 mV with amplitude} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RBN
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l6P lab=gn}
C {lab_pin.sym} 400 430 0 0 {name=l6M lab=ib1}
C {lab_pin.sym} 380 400 0 0 {name=l6B lab=VSS}
T {as RBP} 460 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RBR
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l7P lab=gr}
C {lab_pin.sym} 800 430 0 0 {name=l7M lab=ib1}
C {lab_pin.sym} 780 400 0 0 {name=l7B lab=VSS}
T {half of RBP: gr holds two couplings and two gates, same time constant} 860 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CCP model=cap_mim_m3_1 W=70.7 L=70.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l8c0 lab=INP}
C {lab_pin.sym} 1200 430 0 0 {name=l8c1 lab=gp}
T {10 pF against 1.25 pF of gate: 89 % of the pin swing} 1260 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CCN model=cap_mim_m3_1 W=70.7 L=70.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l9c0 lab=INN}
C {lab_pin.sym} 1600 430 0 0 {name=l9c1 lab=gn}
T {as CCP} 1660 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CCRP model=cap_mim_m3_1 W=70.7 L=70.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l10c0 lab=INP}
C {lab_pin.sym} 0 730 0 0 {name=l10c1 lab=gr}
T {as CCP: the replica takes the pins' common mode as the pair does} 60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=CCRN model=cap_mim_m3_1 W=70.7 L=70.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l11c0 lab=INN}
C {lab_pin.sym} 400 730 0 0 {name=l11c1 lab=gr}
T {as CCRP} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=M1
W=400
L=1
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 0 {name=l12S lab=cs1}
C {lab_pin.sym} 780 700 0 0 {name=l12G lab=gp}
C {lab_pin.sym} 820 730 0 0 {name=l12D lab=s1}
C {lab_pin.sym} 820 700 0 0 {name=l12B lab=VDD}
T {weak inversion at I0: 1.2 % squared at 25 mV; W L 400 for 0.29 mV sigma Vt; share 17.1 nA} 860 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=M2
W=400
L=1
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l13S lab=cs1}
C {lab_pin.sym} 1180 700 0 0 {name=l13G lab=gn}
C {lab_pin.sym} 1220 730 0 0 {name=l13D lab=s1}
C {lab_pin.sym} 1220 700 0 0 {name=l13B lab=VDD}
T {as M1; share 17.1 nA} 1260 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=M3
W=400
L=1
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 670 0 0 {name=l14S lab=cs2}
C {lab_pin.sym} 1580 700 0 0 {name=l14G lab=gr}
C {lab_pin.sym} 1620 730 0 0 {name=l14D lab=s2}
C {lab_pin.sym} 1620 700 0 0 {name=l14B lab=VDD}
T {replica of M1; share 17.0 nA} 1660 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M4
W=400
L=1
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l15S lab=cs2}
C {lab_pin.sym} -20 1000 0 0 {name=l15G lab=gr}
C {lab_pin.sym} 20 1030 0 0 {name=l15D lab=s2}
C {lab_pin.sym} 20 1000 0 0 {name=l15B lab=VDD}
T {replica of M2; share 17.1 nA} 60 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=RS1
W=10
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 970 0 0 {name=l16P lab=VDD}
C {lab_pin.sym} 400 1030 0 0 {name=l16M lab=cs1}
C {lab_pin.sym} 380 1000 0 0 {name=l16B lab=VSS}
T {330 ohm common to the pair: degenerates the squared part at high level, which kept the law within 1 dB; W L 80; share 1.1 nA} 460 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=RS2
W=10
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 970 0 0 {name=l17P lab=VDD}
C {lab_pin.sym} 800 1030 0 0 {name=l17M lab=cs2}
C {lab_pin.sym} 780 1000 0 0 {name=l17B lab=VSS}
T {as RS1, for the replica; share 1.1 nA} 860 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MC1
W=80
L=0.5
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 0 {name=l18S lab=s1}
C {lab_pin.sym} 1180 1000 0 0 {name=l18G lab=IB}
C {lab_pin.sym} 1220 1030 0 0 {name=l18D lab=ISQ}
C {lab_pin.sym} 1220 1000 0 0 {name=l18B lab=VDD}
T {cascode: the pair's drains stay at the replica's whatever ISQ does; share 1.3 nA} 1260 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MC2
W=80
L=0.5
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 970 0 0 {name=l19S lab=s2}
C {lab_pin.sym} 1580 1000 0 0 {name=l19G lab=IB}
C {lab_pin.sym} 1620 1030 0 0 {name=l19D lab=IREF}
C {lab_pin.sym} 1620 1000 0 0 {name=l19B lab=VDD}
T {as MC1; share 1.3 nA} 1660 940 0 0 0.25 0.25 {}
C {capa.sym} 0 1300 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 1270 0 0 {name=l20p lab=ISQ}
C {lab_pin.sym} 0 1330 0 0 {name=l20m lab=VSS}
T {wire load estimate} 60 1240 0 0 0.25 0.25 {}
C {capa.sym} 400 1300 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 400 1270 0 0 {name=l21p lab=IREF}
C {lab_pin.sym} 400 1330 0 0 {name=l21m lab=VSS}
T {wire load estimate} 460 1240 0 0 0.25 0.25 {}
C {capa.sym} 800 1300 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 1270 0 0 {name=l22p lab=gp}
C {lab_pin.sym} 800 1330 0 0 {name=l22m lab=VSS}
T {wire load estimate} 860 1240 0 0 0.25 0.25 {}
C {capa.sym} 1200 1300 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 1270 0 0 {name=l23p lab=gn}
C {lab_pin.sym} 1200 1330 0 0 {name=l23m lab=VSS}
T {wire load estimate} 1260 1240 0 0 0.25 0.25 {}
C {capa.sym} 1600 1300 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1600 1270 0 0 {name=l24p lab=gr}
C {lab_pin.sym} 1600 1330 0 0 {name=l24m lab=VSS}
T {wire load estimate} 1660 1240 0 0 0.25 0.25 {}
C {capa.sym} 0 1600 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 1570 0 0 {name=l25p lab=s1}
C {lab_pin.sym} 0 1630 0 0 {name=l25m lab=VSS}
T {wire load estimate} 60 1540 0 0 0.25 0.25 {}
C {capa.sym} 400 1600 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 400 1570 0 0 {name=l26p lab=s2}
C {lab_pin.sym} 400 1630 0 0 {name=l26m lab=VSS}
T {wire load estimate} 460 1540 0 0 0.25 0.25 {}
