v {xschem version=3.4.5 file_version=1.2}
T {Inverse square root} 0 -200 0 0 0.6 0.6 {}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 0 {name=p0 lab=VDD}
C {iopin.sym} 120 -100 0 0 {name=p1 lab=VSS}
C {ipin.sym} 240 -100 0 0 {name=p2 lab=IF}
C {ipin.sym} 360 -100 0 0 {name=p3 lab=IR}
C {ipin.sym} 480 -100 0 0 {name=p4 lab=VCM_C}
C {opin.sym} 600 -100 0 0 {name=p5 lab=VCP}
C {opin.sym} 720 -100 0 0 {name=p6 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MR
L=4
W=2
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
T {IR diode, 1 uA} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MS
L=4
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l1D lab=e}
C {lab_pin.sym} 380 100 0 0 {name=l1G lab=IR}
C {lab_pin.sym} 420 130 0 0 {name=l1S lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l1B lab=VSS}
T {sinks IR from the stack} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MA
L=0.5
W=100
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 130 0 0 {name=l2D lab=a}
C {lab_pin.sym} 780 100 0 0 {name=l2G lab=a}
C {lab_pin.sym} 820 70 0 0 {name=l2S lab=VDD}
C {lab_pin.sym} 820 100 0 0 {name=l2B lab=VDD}
T {loop, IR; IC about 0.05; body to source} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MC
L=0.5
W=100
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 130 0 0 {name=l3D lab=c}
C {lab_pin.sym} 1180 100 0 0 {name=l3G lab=c}
C {lab_pin.sym} 1220 70 0 0 {name=l3S lab=a}
C {lab_pin.sym} 1220 100 0 0 {name=l3B lab=a}
T {loop, IR; own well} 1260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=ME
L=0.5
W=100
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 130 0 0 {name=l4D lab=e}
C {lab_pin.sym} 1580 100 0 0 {name=l4G lab=e}
C {lab_pin.sym} 1620 70 0 0 {name=l4S lab=c}
C {lab_pin.sym} 1620 100 0 0 {name=l4B lab=c}
T {loop, IR; own well} 1660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=MX
L=0.5
W=200
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 130 0 0 {name=l5D lab=VSS}
C {lab_pin.sym} 1980 100 0 0 {name=l5G lab=e}
C {lab_pin.sym} 2020 70 0 0 {name=l5S lab=IF}
C {lab_pin.sym} 2020 100 0 0 {name=l5B lab=IF}
T {loop, IF up to about 14 uA; own well} 2060 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MY
L=0.5
W=50
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l6D lab=w}
C {lab_pin.sym} -20 400 0 0 {name=l6G lab=IF}
C {lab_pin.sym} 20 370 0 0 {name=l6S lab=y}
C {lab_pin.sym} 20 400 0 0 {name=l6B lab=y}
T {loop, Iout; own well} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MZ
L=0.5
W=50
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 430 0 0 {name=l7D lab=y}
C {lab_pin.sym} 380 400 0 0 {name=l7G lab=y}
C {lab_pin.sym} 420 370 0 0 {name=l7S lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l7B lab=VDD}
T {loop, Iout; Iout^2 IF = 0.5 IR^3} 460 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=ML
L=4
W=4.4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l8D lab=w}
C {lab_pin.sym} 780 400 0 0 {name=l8G lab=IR}
C {lab_pin.sym} 820 430 0 0 {name=l8S lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l8B lab=VSS}
T {ceiling 2.2 IR on the Iout stack} 860 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MOP
L=0.5
W=50
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 430 0 0 {name=l9D lab=VCP}
C {lab_pin.sym} 1180 400 0 0 {name=l9G lab=y}
C {lab_pin.sym} 1220 370 0 0 {name=l9S lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l9B lab=VDD}
T {Iout into VCP} 1260 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MON
L=0.5
W=50
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 430 0 0 {name=l10D lab=nd}
C {lab_pin.sym} 1580 400 0 0 {name=l10G lab=y}
C {lab_pin.sym} 1620 370 0 0 {name=l10S lab=VDD}
C {lab_pin.sym} 1620 400 0 0 {name=l10B lab=VDD}
T {Iout copy for the sink} 1660 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNd
L=4
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 370 0 0 {name=l11D lab=nd}
C {lab_pin.sym} 1980 400 0 0 {name=l11G lab=nd}
C {lab_pin.sym} 2020 430 0 0 {name=l11S lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l11B lab=VSS}
T {sink diode} 2060 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNs
L=4
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l12D lab=VCN}
C {lab_pin.sym} -20 700 0 0 {name=l12G lab=nd}
C {lab_pin.sym} 20 730 0 0 {name=l12S lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l12B lab=VSS}
T {Iout sunk from VCN} 60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=RCP
W=0.35
L=66
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 670 0 0 {name=l13P lab=VCP}
C {lab_pin.sym} 400 730 0 0 {name=l13M lab=VCM_C}
C {lab_pin.sym} 380 700 0 0 {name=l13B lab=VSS}
T {Rc/2 = 62.5 kohm: Vc 0.25 V at 2 uA; trim here} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=RCN
W=0.35
L=66
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 670 0 0 {name=l14P lab=VCM_C}
C {lab_pin.sym} 800 730 0 0 {name=l14M lab=VCN}
C {lab_pin.sym} 780 700 0 0 {name=l14B lab=VSS}
T {Rc/2, matches RCP} 860 640 0 0 0.25 0.25 {}
C {capa.sym} 1200 700 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 670 0 0 {name=l15P lab=VCP}
C {lab_pin.sym} 1200 730 0 0 {name=l15M lab=VSS}
T {wire load estimate} 1260 640 0 0 0.25 0.25 {}
C {capa.sym} 1600 700 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1600 670 0 0 {name=l16P lab=VCN}
C {lab_pin.sym} 1600 730 0 0 {name=l16M lab=VSS}
T {wire load estimate} 1660 640 0 0 0.25 0.25 {}
