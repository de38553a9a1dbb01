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
L=2
W=20
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 0 {name=l0D lab=IB}
C {lab_pin.sym} -20 100 0 0 {name=l0G lab=IB}
C {lab_pin.sym} 20 70 0 0 {name=l0S lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l0B lab=VDD}
T {bias diode, 10 uA from IB; 2:1 to each pair device} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=RBP
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l1P lab=IB}
C {lab_pin.sym} 400 130 0 0 {name=l1M lab=gp}
C {lab_pin.sym} 380 100 0 0 {name=l1B lab=VSS}
T {gate bias, about 200 kohm: high-pass far below 40 MHz} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=RBN
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 70 0 0 {name=l2P lab=IB}
C {lab_pin.sym} 800 130 0 0 {name=l2M lab=gn}
C {lab_pin.sym} 780 100 0 0 {name=l2B lab=VSS}
T {matches RBP} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=RBR
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 70 0 0 {name=l3P lab=IB}
C {lab_pin.sym} 1200 130 0 0 {name=l3M lab=gr}
C {lab_pin.sym} 1180 100 0 0 {name=l3B lab=VSS}
T {replica gate sees the same bias path} 1260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l4P lab=INP}
C {lab_pin.sym} 1600 130 0 0 {name=l4M lab=gp}
T {1.8 pF coupling: about 5 x the gate load} 1660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 0 {name=l5P lab=INN}
C {lab_pin.sym} 2000 130 0 0 {name=l5M lab=gn}
T {matches CCP} 2060 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M1
L=2
W=10
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l6D lab=ISQ}
C {lab_pin.sym} -20 400 0 0 {name=l6G lab=gp}
C {lab_pin.sym} 20 370 0 0 {name=l6S lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l6B lab=VDD}
T {Ib 5 uA near Vt: squared part about 1 % at 25 mV; WL 20 um2 for matching} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M2
L=2
W=10
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 430 0 0 {name=l7D lab=ISQ}
C {lab_pin.sym} 380 400 0 0 {name=l7G lab=gn}
C {lab_pin.sym} 420 370 0 0 {name=l7S lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l7B lab=VDD}
T {pair, drains joined} 460 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M3
L=2
W=10
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 0 {name=l8D lab=IREF}
C {lab_pin.sym} 780 400 0 0 {name=l8G lab=gr}
C {lab_pin.sym} 820 370 0 0 {name=l8S lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l8B lab=VDD}
T {replica: pedestal 2 Ib without signal} 860 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M4
L=2
W=10
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 430 0 0 {name=l9D lab=IREF}
C {lab_pin.sym} 1180 400 0 0 {name=l9G lab=gr}
C {lab_pin.sym} 1220 370 0 0 {name=l9S lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l9B lab=VDD}
T {replica, as M2} 1260 340 0 0 0.25 0.25 {}
C {capa.sym} 1600 400 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1600 370 0 0 {name=l10P lab=ISQ}
C {lab_pin.sym} 1600 430 0 0 {name=l10M lab=VSS}
T {wire load estimate} 1660 340 0 0 0.25 0.25 {}
C {capa.sym} 2000 400 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2000 370 0 0 {name=l11P lab=IREF}
C {lab_pin.sym} 2000 430 0 0 {name=l11M lab=VSS}
T {wire load estimate} 2060 340 0 0 0.25 0.25 {}
