v {xschem version=3.4.5 file_version=1.2}
T {Inverse square root} 0 -200 0 0 0.6 0.6 {}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 0 {name=p0 lab=VDD}
C {iopin.sym} 120 -100 0 0 {name=p1 lab=VSS}
C {iopin.sym} 240 -100 0 0 {name=p2 lab=IF}
C {ipin.sym} 360 -100 0 0 {name=p3 lab=IR}
C {ipin.sym} 480 -100 0 0 {name=p4 lab=VCM_C}
C {opin.sym} 600 -100 0 0 {name=p5 lab=VCP}
C {opin.sym} 720 -100 0 0 {name=p6 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MR
W=8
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
C {lab_pin.sym} 20 70 0 0 {name=l0D lab=IR}
C {lab_pin.sym} -20 100 0 0 {name=l0G lab=IR}
C {lab_pin.sym} 20 130 0 0 {name=l0S lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l0B lab=VSS}
T {input diode for IR; W L 128: Vc goes as IR^1.5, so its match counts 1.5 times} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MS
W=8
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
C {lab_pin.sym} 420 70 0 0 {name=l1D lab=q}
C {lab_pin.sym} 380 100 0 0 {name=l1G lab=IR}
C {lab_pin.sym} 420 130 0 0 {name=l1S lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l1B lab=VSS}
T {mirror 1:1, as MR} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MQ1
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=l2S lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l2G lab=q}
C {lab_pin.sym} 820 130 0 0 {name=l2D lab=q}
C {lab_pin.sym} 820 100 0 0 {name=l2B lab=VDD}
T {diode: 7 units of W L 64 (Ir enters Vc as Ir^1.5), L 8 for the Vds spread} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MQ2
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 0 {name=l3S lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l3G lab=q}
C {lab_pin.sym} 1220 130 0 0 {name=l3D lab=q}
C {lab_pin.sym} 1220 100 0 0 {name=l3B lab=VDD}
T {unit} 1260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=MQ3
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 70 0 0 {name=l4S lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l4G lab=q}
C {lab_pin.sym} 1620 130 0 0 {name=l4D lab=q}
C {lab_pin.sym} 1620 100 0 0 {name=l4B lab=VDD}
T {unit} 1660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MQ4
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l5S lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l5G lab=q}
C {lab_pin.sym} 20 430 0 0 {name=l5D lab=q}
C {lab_pin.sym} 20 400 0 0 {name=l5B lab=VDD}
T {unit} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MQ5
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l6S lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l6G lab=q}
C {lab_pin.sym} 420 430 0 0 {name=l6D lab=q}
C {lab_pin.sym} 420 400 0 0 {name=l6B lab=VDD}
T {unit} 460 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MQ6
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l7S lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l7G lab=q}
C {lab_pin.sym} 820 430 0 0 {name=l7D lab=q}
C {lab_pin.sym} 820 400 0 0 {name=l7B lab=VDD}
T {unit} 860 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MQ7
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l8S lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l8G lab=q}
C {lab_pin.sym} 1220 430 0 0 {name=l8D lab=q}
C {lab_pin.sym} 1220 400 0 0 {name=l8B lab=VDD}
T {unit} 1260 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MQ8
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 0 {name=l9S lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l9G lab=q}
C {lab_pin.sym} 1620 430 0 0 {name=l9D lab=g}
C {lab_pin.sym} 1620 400 0 0 {name=l9B lab=VDD}
T {Ir = 3/7 IR into the stack: 3 units} 1660 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MQ9
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l10S lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l10G lab=q}
C {lab_pin.sym} 20 730 0 0 {name=l10D lab=g}
C {lab_pin.sym} 20 700 0 0 {name=l10B lab=VDD}
T {unit} 60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=MQ10
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 0 {name=l11S lab=VDD}
C {lab_pin.sym} 380 700 0 0 {name=l11G lab=q}
C {lab_pin.sym} 420 730 0 0 {name=l11D lab=g}
C {lab_pin.sym} 420 700 0 0 {name=l11B lab=VDD}
T {unit} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 700 0 0 {name=MA
W=100
L=0.5
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 0 {name=l12D lab=a}
C {lab_pin.sym} 780 700 0 0 {name=l12G lab=a}
C {lab_pin.sym} 820 730 0 0 {name=l12S lab=VSS}
C {lab_pin.sym} 820 700 0 0 {name=l12B lab=VSS}
T {loop: Ir; W/L 200 lowers the stack for ss_cold} 860 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=MC
W=100
L=0.5
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l13D lab=c}
C {lab_pin.sym} 1180 700 0 0 {name=l13G lab=c}
C {lab_pin.sym} 1220 730 0 0 {name=l13S lab=a}
C {lab_pin.sym} 1220 700 0 0 {name=l13B lab=a}
T {loop: Ir, well tied to source} 1260 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 700 0 0 {name=ME
W=100
L=0.5
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 670 0 0 {name=l14D lab=e}
C {lab_pin.sym} 1580 700 0 0 {name=l14G lab=e}
C {lab_pin.sym} 1620 730 0 0 {name=l14S lab=c}
C {lab_pin.sym} 1620 700 0 0 {name=l14B lab=c}
T {loop: Ir, well tied to source} 1660 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MD
W=400
L=0.5
nf=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l15D lab=g}
C {lab_pin.sym} -20 1000 0 0 {name=l15G lab=g}
C {lab_pin.sym} 20 1030 0 0 {name=l15S lab=e}
C {lab_pin.sym} 20 1000 0 0 {name=l15B lab=e}
T {cascode gate one low Vgs above e: sets Vds of MX} 60 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=MX
W=112
L=0.5
nf=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 0 {name=l16D lab=dx}
C {lab_pin.sym} 380 1000 0 0 {name=l16G lab=e}
C {lab_pin.sym} 420 1030 0 0 {name=l16S lab=IF}
C {lab_pin.sym} 420 1000 0 0 {name=l16B lab=IF}
T {loop: IF out of the cell; W/L 224 keeps 6 uA weak} 460 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MXC
W=112
L=0.5
nf=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 970 0 0 {name=l17D lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l17G lab=g}
C {lab_pin.sym} 820 1030 0 0 {name=l17S lab=dx}
C {lab_pin.sym} 820 1000 0 0 {name=l17B lab=dx}
T {cascode: Vds of MX = Vgs of MD, as the diodes} 860 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MY
W=100
L=0.5
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 0 {name=l18D lab=dy}
C {lab_pin.sym} 1180 1000 0 0 {name=l18G lab=IF}
C {lab_pin.sym} 1220 1030 0 0 {name=l18S lab=z}
C {lab_pin.sym} 1220 1000 0 0 {name=l18B lab=z}
T {loop: Iout, W/L 200} 1260 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MYC
W=100
L=0.5
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 970 0 0 {name=l19D lab=m}
C {lab_pin.sym} 1580 1000 0 0 {name=l19G lab=e}
C {lab_pin.sym} 1620 1030 0 0 {name=l19S lab=dy}
C {lab_pin.sym} 1620 1000 0 0 {name=l19B lab=dy}
T {cascode at e: Vds of MY = Vgs of MX} 1660 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MZ
W=100
L=0.5
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 0 {name=l20D lab=z}
C {lab_pin.sym} -20 1300 0 0 {name=l20G lab=z}
C {lab_pin.sym} 20 1330 0 0 {name=l20S lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l20B lab=VSS}
T {loop: Iout, W/L 200} 60 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=MLIM
W=16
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
C {lab_pin.sym} 420 1270 0 0 {name=l21S lab=VDD}
C {lab_pin.sym} 380 1300 0 0 {name=l21G lab=gl}
C {lab_pin.sym} 420 1330 0 0 {name=l21D lab=m1}
C {lab_pin.sym} 420 1300 0 0 {name=l21B lab=VDD}
T {ceiling: saturates at the MK current; W L 32 for the match of Vc} 460 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1300 0 0 {name=MO
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 1270 0 0 {name=l22S lab=m1}
C {lab_pin.sym} 780 1300 0 0 {name=l22G lab=m}
C {lab_pin.sym} 820 1330 0 0 {name=l22D lab=m}
C {lab_pin.sym} 820 1300 0 0 {name=l22B lab=VDD}
T {senses Iout; L 8: ratio flat over 10:1, W L 64 for the match of Vc} 860 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MK
W=12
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
C {lab_pin.sym} 1220 1270 0 0 {name=l23D lab=gl}
C {lab_pin.sym} 1180 1300 0 0 {name=l23G lab=IR}
C {lab_pin.sym} 1220 1330 0 0 {name=l23S lab=VSS}
C {lab_pin.sym} 1220 1300 0 0 {name=l23B lab=VSS}
T {ceiling current, 1.5 IR: 1.3 x Vc at 25 mV} 1260 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1300 0 0 {name=MKD
W=16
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
C {lab_pin.sym} 1620 1270 0 0 {name=l24S lab=VDD}
C {lab_pin.sym} 1580 1300 0 0 {name=l24G lab=gl}
C {lab_pin.sym} 1620 1330 0 0 {name=l24D lab=gl}
C {lab_pin.sym} 1620 1300 0 0 {name=l24B lab=VDD}
T {ceiling reference diode} 1660 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MLIM2
W=16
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
C {lab_pin.sym} 20 1570 0 0 {name=l25S lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l25G lab=gl}
C {lab_pin.sym} 20 1630 0 0 {name=l25D lab=m2}
C {lab_pin.sym} 20 1600 0 0 {name=l25B lab=VDD}
T {as MLIM} 60 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MOP
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 1570 0 0 {name=l26S lab=m2}
C {lab_pin.sym} 380 1600 0 0 {name=l26G lab=m}
C {lab_pin.sym} 420 1630 0 0 {name=l26D lab=VCP}
C {lab_pin.sym} 420 1600 0 0 {name=l26B lab=VDD}
T {Iout into VCP} 460 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MLIM3
W=16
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
C {lab_pin.sym} 820 1570 0 0 {name=l27S lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l27G lab=gl}
C {lab_pin.sym} 820 1630 0 0 {name=l27D lab=m3}
C {lab_pin.sym} 820 1600 0 0 {name=l27B lab=VDD}
T {as MLIM} 860 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=MON
W=8
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 1570 0 0 {name=l28S lab=m3}
C {lab_pin.sym} 1180 1600 0 0 {name=l28G lab=m}
C {lab_pin.sym} 1220 1630 0 0 {name=l28D lab=nd}
C {lab_pin.sym} 1220 1600 0 0 {name=l28B lab=VDD}
T {Iout to the VCN sink} 1260 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MND
W=2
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
C {lab_pin.sym} 1620 1570 0 0 {name=l29D lab=nd}
C {lab_pin.sym} 1580 1600 0 0 {name=l29G lab=nd}
C {lab_pin.sym} 1620 1630 0 0 {name=l29S lab=VSS}
C {lab_pin.sym} 1620 1600 0 0 {name=l29B lab=VSS}
T {diode, long for Vds match} 1660 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MNS
W=2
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
C {lab_pin.sym} 20 1870 0 0 {name=l30D lab=VCN}
C {lab_pin.sym} -20 1900 0 0 {name=l30G lab=nd}
C {lab_pin.sym} 20 1930 0 0 {name=l30S lab=VSS}
C {lab_pin.sym} 20 1900 0 0 {name=l30B lab=VSS}
T {Iout out of VCN} 60 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 1900 0 0 {name=RCP
W=0.35
L=95
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1870 0 0 {name=l31P lab=VCM_C}
C {lab_pin.sym} 400 1930 0 0 {name=l31M lab=VCP}
C {lab_pin.sym} 380 1900 0 0 {name=l31B lab=VSS}
T {Rc: Vc = 2 Iout Rc, 200 mV out at 79 mV in (tt), 95 um with the drawn, MOS-neutralised core} 460 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 1900 0 0 {name=RCN
W=0.35
L=95
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1870 0 0 {name=l32P lab=VCN}
C {lab_pin.sym} 800 1930 0 0 {name=l32M lab=VCM_C}
C {lab_pin.sym} 780 1900 0 0 {name=l32B lab=VSS}
T {matches RCP} 860 1840 0 0 0.25 0.25 {}
C {capa.sym} 1200 1900 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 1870 0 0 {name=l33p lab=VCP}
C {lab_pin.sym} 1200 1930 0 0 {name=l33m lab=VSS}
T {wire load estimate} 1260 1840 0 0 0.25 0.25 {}
C {capa.sym} 1600 1900 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1600 1870 0 0 {name=l34p lab=VCN}
C {lab_pin.sym} 1600 1930 0 0 {name=l34m lab=VSS}
T {wire load estimate} 1660 1840 0 0 0.25 0.25 {}
C {capa.sym} 0 2200 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 2170 0 0 {name=l35p lab=IF}
C {lab_pin.sym} 0 2230 0 0 {name=l35m lab=VSS}
T {wire and well load estimate} 60 2140 0 0 0.25 0.25 {}
C {capa.sym} 400 2200 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 400 2170 0 0 {name=l36p lab=z}
C {lab_pin.sym} 400 2230 0 0 {name=l36m lab=VSS}
T {wire and well load estimate} 460 2140 0 0 0.25 0.25 {}
C {capa.sym} 800 2200 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 2170 0 0 {name=l37p lab=e}
C {lab_pin.sym} 800 2230 0 0 {name=l37m lab=VSS}
T {wire load estimate} 860 2140 0 0 0.25 0.25 {}
C {capa.sym} 1200 2200 0 0 {name=CW6 m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 2170 0 0 {name=l38p lab=m}
C {lab_pin.sym} 1200 2230 0 0 {name=l38m lab=VSS}
T {wire load estimate} 1260 2140 0 0 0.25 0.25 {}
C {capa.sym} 1600 2200 0 0 {name=CW7 m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1600 2170 0 0 {name=l39p lab=dx}
C {lab_pin.sym} 1600 2230 0 0 {name=l39m lab=VSS}
T {wire load estimate} 1660 2140 0 0 0.25 0.25 {}
C {capa.sym} 0 2500 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 2470 0 0 {name=l40p lab=dy}
C {lab_pin.sym} 0 2530 0 0 {name=l40m lab=VSS}
T {wire load estimate} 60 2440 0 0 0.25 0.25 {}
C {capa.sym} 400 2500 0 0 {name=CW9 m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 400 2470 0 0 {name=l41p lab=g}
C {lab_pin.sym} 400 2530 0 0 {name=l41m lab=VSS}
T {wire load estimate} 460 2440 0 0 0.25 0.25 {}
