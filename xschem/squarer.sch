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
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MB1
W=20
L=1
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l0S lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l0G lab=IB}
C {lab_pin.sym} 20 130 0 0 {name=l0D lab=IB}
C {lab_pin.sym} 20 100 0 0 {name=l0B lab=VDD}
T {bias diode, one third of the 10 uA from IB} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MB2
W=20
L=1
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l1S lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l1G lab=IB}
C {lab_pin.sym} 420 130 0 0 {name=l1D lab=IB}
C {lab_pin.sym} 420 100 0 0 {name=l1B lab=VDD}
T {as MB1} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MB3
W=20
L=1
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=l2S lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l2G lab=IB}
C {lab_pin.sym} 820 130 0 0 {name=l2D lab=IB}
C {lab_pin.sym} 820 100 0 0 {name=l2B lab=VDD}
T {as MB1} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=RBP
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 70 0 0 {name=l3P lab=IB}
C {lab_pin.sym} 1200 130 0 0 {name=l3M lab=gp}
C {lab_pin.sym} 1180 100 0 0 {name=l3B lab=VSS}
T {gate bias, about 200 kohm} 1260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RBN
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l4P lab=IB}
C {lab_pin.sym} 0 430 0 0 {name=l4M lab=gn}
C {lab_pin.sym} -20 400 0 0 {name=l4B lab=VSS}
T {matches RBP} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RBR
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l5P lab=IB}
C {lab_pin.sym} 400 430 0 0 {name=l5M lab=gr}
C {lab_pin.sym} 380 400 0 0 {name=l5B lab=VSS}
T {replica gates, same bias path} 460 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l6c0 lab=INP}
C {lab_pin.sym} 800 430 0 0 {name=l6c1 lab=gp}
T {1.8 pF: gate swing within 10 % of the pin's} 860 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l7c0 lab=INN}
C {lab_pin.sym} 1200 430 0 0 {name=l7c1 lab=gn}
T {matches CCP} 1260 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M1
W=20
L=1
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l8S lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l8G lab=gp}
C {lab_pin.sym} 20 730 0 0 {name=l8D lab=ISQ}
C {lab_pin.sym} 20 700 0 0 {name=l8B lab=VDD}
T {W/L 20 at 3.3 uA: squared part 0.8 % at 25 mV} 60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=M2
W=20
L=1
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 0 {name=l9S lab=VDD}
C {lab_pin.sym} 380 700 0 0 {name=l9G lab=gn}
C {lab_pin.sym} 420 730 0 0 {name=l9D lab=ISQ}
C {lab_pin.sym} 420 700 0 0 {name=l9B lab=VDD}
T {pair, drains joined} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=M3
W=20
L=1
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 0 {name=l10S lab=VDD}
C {lab_pin.sym} 780 700 0 0 {name=l10G lab=gr}
C {lab_pin.sym} 820 730 0 0 {name=l10D lab=IREF}
C {lab_pin.sym} 820 700 0 0 {name=l10B lab=VDD}
T {replica: the pedestal alone} 860 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=M4
W=20
L=1
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l11S lab=VDD}
C {lab_pin.sym} 1180 700 0 0 {name=l11G lab=gr}
C {lab_pin.sym} 1220 730 0 0 {name=l11D lab=IREF}
C {lab_pin.sym} 1220 700 0 0 {name=l11B lab=VDD}
T {replica, as M2} 1260 640 0 0 0.25 0.25 {}
C {capa.sym} 0 1000 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 970 0 0 {name=l12p lab=ISQ}
C {lab_pin.sym} 0 1030 0 0 {name=l12m lab=VSS}
T {wire load estimate} 60 940 0 0 0.25 0.25 {}
C {capa.sym} 400 1000 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 400 970 0 0 {name=l13p lab=IREF}
C {lab_pin.sym} 400 1030 0 0 {name=l13m lab=VSS}
T {wire load estimate} 460 940 0 0 0.25 0.25 {}
C {capa.sym} 800 1000 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 970 0 0 {name=l14p lab=gp}
C {lab_pin.sym} 800 1030 0 0 {name=l14m lab=VSS}
T {wire load estimate} 860 940 0 0 0.25 0.25 {}
C {capa.sym} 1200 1000 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 970 0 0 {name=l15p lab=gn}
C {lab_pin.sym} 1200 1030 0 0 {name=l15m lab=VSS}
T {wire load estimate} 1260 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CCRP model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l9r0 lab=INP}
C {lab_pin.sym} 1600 430 0 0 {name=l9r1 lab=gr}
T {0.9 pF from each pin: the pins' common mode moves the replica as it moves the pair} 1660 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CCRN model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l9r2 lab=INN}
C {lab_pin.sym} 2000 430 0 0 {name=l9r3 lab=gr}
T {matches CCRP: the carrier cancels at gr} 2060 340 0 0 0.25 0.25 {}
