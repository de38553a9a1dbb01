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
L=2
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
C {lab_pin.sym} 20 70 0 0 {name=l0D lab=ISQ}
C {lab_pin.sym} -20 100 0 0 {name=l0G lab=ISQ}
C {lab_pin.sym} 20 130 0 0 {name=l0S lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l0B lab=VSS}
T {diode, Vov about 0.3 V at 10 uA; 1/gm about 15 kohm} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R1
W=0.35
L=537
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l1P lab=ISQ}
C {lab_pin.sym} 400 130 0 0 {name=l1M lab=fsq}
C {lab_pin.sym} 380 100 0 0 {name=l1B lab=VSS}
T {500 kohm: over 30/gm of the diode} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C1 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l2P lab=fsq}
C {lab_pin.sym} 800 130 0 0 {name=l2M lab=VSS}
T {1.68 pF: corner about 190 kHz with R1} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MM1
L=2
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
C {lab_pin.sym} 1220 70 0 0 {name=l3D lab=dsq}
C {lab_pin.sym} 1180 100 0 0 {name=l3G lab=fsq}
C {lab_pin.sym} 1220 130 0 0 {name=l3S lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l3B lab=VSS}
T {mirror 1:1; gate about 1 % of C1} 1260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MD2
L=2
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
C {lab_pin.sym} 1620 70 0 0 {name=l4D lab=IREF}
C {lab_pin.sym} 1580 100 0 0 {name=l4G lab=IREF}
C {lab_pin.sym} 1620 130 0 0 {name=l4S lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l4B lab=VSS}
T {reference branch, as MD1} 1660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2000 100 0 0 {name=R2
W=0.35
L=537
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 70 0 0 {name=l5P lab=IREF}
C {lab_pin.sym} 2000 130 0 0 {name=l5M lab=fref}
C {lab_pin.sym} 1980 100 0 0 {name=l5B lab=VSS}
T {as R1} 2060 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C2 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l6P lab=fref}
C {lab_pin.sym} 0 430 0 0 {name=l6M lab=VSS}
T {as C1} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MM2
L=2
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
C {lab_pin.sym} 420 370 0 0 {name=l7D lab=IF}
C {lab_pin.sym} 380 400 0 0 {name=l7G lab=fref}
C {lab_pin.sym} 420 430 0 0 {name=l7S lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l7B lab=VSS}
T {sinks filtered Isq2 from IF} 460 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP1
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 0 {name=l8D lab=dsq}
C {lab_pin.sym} 780 400 0 0 {name=l8G lab=dsq}
C {lab_pin.sym} 820 370 0 0 {name=l8S lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l8B lab=VDD}
T {diode for filtered Isq1} 860 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP2
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 430 0 0 {name=l9D lab=IF}
C {lab_pin.sym} 1180 400 0 0 {name=l9G lab=dsq}
C {lab_pin.sym} 1220 370 0 0 {name=l9S lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l9B lab=VDD}
T {sources filtered Isq1 into IF} 1260 340 0 0 0.25 0.25 {}
C {capa.sym} 1600 400 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1600 370 0 0 {name=l10P lab=fsq}
C {lab_pin.sym} 1600 430 0 0 {name=l10M lab=VSS}
T {wire load estimate} 1660 340 0 0 0.25 0.25 {}
C {capa.sym} 2000 400 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2000 370 0 0 {name=l11P lab=fref}
C {lab_pin.sym} 2000 430 0 0 {name=l11M lab=VSS}
T {wire load estimate} 2060 340 0 0 0.25 0.25 {}
C {capa.sym} 0 700 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 670 0 0 {name=l12P lab=IF}
C {lab_pin.sym} 0 730 0 0 {name=l12M lab=VSS}
T {wire load estimate} 60 640 0 0 0.25 0.25 {}
