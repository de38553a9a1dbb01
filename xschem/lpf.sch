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
C {ipin.sym} 600 -100 0 0 {name=p5 lab=ISQF}
C {ipin.sym} 720 -100 0 0 {name=p6 lab=IREFG}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MRC1
W=12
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
C {lab_pin.sym} 20 70 0 0 {name=l0D lab=IREF}
C {lab_pin.sym} -20 100 0 0 {name=l0G lab=vcg}
C {lab_pin.sym} 20 130 0 0 {name=l0S lab=sr1}
C {lab_pin.sym} 20 100 0 0 {name=l0B lab=VSS}
T {cascode of the replica diode; share 0.1 nA} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MR1
W=12
L=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l1D lab=sr1}
C {lab_pin.sym} 380 100 0 0 {name=l1G lab=IREFG}
C {lab_pin.sym} 420 130 0 0 {name=l1S lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l1B lab=VSS}
T {pedestal diode, 12.5 uA at Vov 0.39 V; L 20 (the longest): 0.21 mV sigma Vt; share 7.5 nA; gate on IREFG, tied to IREF outside, so a bench can break the diode loop} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MRC2
W=12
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
C {lab_pin.sym} 820 70 0 0 {name=l2D lab=ISQ}
C {lab_pin.sym} 780 100 0 0 {name=l2G lab=vcg}
C {lab_pin.sym} 820 130 0 0 {name=l2S lab=sr2}
C {lab_pin.sym} 820 100 0 0 {name=l2B lab=VSS}
T {as MRC1: MR2 at MR1's Vds; share 0.1 nA} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MR2
W=12
L=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 0 {name=l3D lab=sr2}
C {lab_pin.sym} 1180 100 0 0 {name=l3G lab=IREF}
C {lab_pin.sym} 1220 130 0 0 {name=l3S lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l3B lab=VSS}
T {subtracts the pedestal at ISQ, ahead of the filter; share 7.3 nA} 1260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MRB
W=1.5
L=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 70 0 0 {name=l4D lab=pb}
C {lab_pin.sym} 1580 100 0 0 {name=l4G lab=IREF}
C {lab_pin.sym} 1620 130 0 0 {name=l4S lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l4B lab=VSS}
T {1.6 uA of bias from the replica current} 1660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPB
W=2
L=4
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
C {lab_pin.sym} -20 400 0 0 {name=l5G lab=pb}
C {lab_pin.sym} 20 430 0 0 {name=l5D lab=pb}
C {lab_pin.sym} 20 400 0 0 {name=l5B lab=VDD}
T {bias diode} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MPC
W=6
L=4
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
C {lab_pin.sym} 380 400 0 0 {name=l6G lab=pb}
C {lab_pin.sym} 420 430 0 0 {name=l6D lab=vcg}
C {lab_pin.sym} 420 400 0 0 {name=l6B lab=VDD}
T {4.8 uA into MNC} 460 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNC
W=1
L=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l7D lab=vcg}
C {lab_pin.sym} 780 400 0 0 {name=l7G lab=vcg}
C {lab_pin.sym} 820 430 0 0 {name=l7S lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l7B lab=VSS}
T {cascode gate near Vt + 2 Vov of MR1: MR1 and MR2 in saturation} 860 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MPD
W=2
L=4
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
C {lab_pin.sym} 1180 400 0 0 {name=l8G lab=pb}
C {lab_pin.sym} 1220 430 0 0 {name=l8D lab=vb2}
C {lab_pin.sym} 1220 400 0 0 {name=l8B lab=VDD}
T {1.6 uA into MNB2} 1260 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNB2
W=1
L=6
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 0 {name=l9D lab=vb2}
C {lab_pin.sym} 1580 400 0 0 {name=l9G lab=vb2}
C {lab_pin.sym} 1620 430 0 0 {name=l9S lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l9B lab=VSS}
T {gate of the filter cascodes, 0.8 V: MD1 and MM1 at the same Vds, saturated at 250 mV} 1660 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MF1
W=40
L=0.5
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l10D lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l10G lab=ISQF}
C {lab_pin.sym} 20 730 0 0 {name=l10S lab=g1}
C {lab_pin.sym} 20 700 0 0 {name=l10B lab=VSS}
T {follower: holds ISQ at g1 plus 0.45 V and drives g1 from 10 kohm} 60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MFB
W=3
L=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 0 {name=l11D lab=g1}
C {lab_pin.sym} 380 700 0 0 {name=l11G lab=IREF}
C {lab_pin.sym} 420 730 0 0 {name=l11S lab=VSS}
C {lab_pin.sym} 420 700 0 0 {name=l11B lab=VSS}
T {3 uA for the follower: g1's pole at 50 to 60 MHz against MD1's gate} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MD1
W=12
L=4
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 0 {name=l12D lab=nd}
C {lab_pin.sym} 780 700 0 0 {name=l12G lab=g1}
C {lab_pin.sym} 820 730 0 0 {name=l12S lab=VSS}
C {lab_pin.sym} 820 700 0 0 {name=l12B lab=VSS}
T {filter input device, 5 units of 2.4 um: the squared part plus I_alpha; share 3.7 nA} 860 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=MDC
W=16
L=0.5
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l13D lab=ISQ}
C {lab_pin.sym} 1180 700 0 0 {name=l13G lab=vb2}
C {lab_pin.sym} 1220 730 0 0 {name=l13S lab=nd}
C {lab_pin.sym} 1220 700 0 0 {name=l13B lab=VSS}
T {cascode: MD1's drain at MM1's; share 0.1 nA} 1260 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=CX model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l14c0 lab=ISQ}
C {lab_pin.sym} 1600 730 0 0 {name=l14c1 lab=VSS}
T {1 pF: the hold loop's dominant pole, 0.6 to 16 MHz over the range, 65 deg of margin at the largest current; 80 MHz ripple at g1 within 10 mV} 1660 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MR3
W=1
L=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l15D lab=pa}
C {lab_pin.sym} -20 1000 0 0 {name=l15G lab=IREF}
C {lab_pin.sym} 20 1030 0 0 {name=l15S lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l15B lab=VSS}
T {0.8 uA from the replica current, 5/7 of it to I_alpha; narrower devices have no usable model at 0 C} 60 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MPA
W=28
L=16
nf=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 0 {name=l16S lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l16G lab=pa}
C {lab_pin.sym} 420 1030 0 0 {name=l16D lab=pa}
C {lab_pin.sym} 420 1000 0 0 {name=l16B lab=VDD}
T {I_alpha diode, 7 units; share 0.0 nA} 460 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MPB1
W=20
L=16
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 970 0 0 {name=l17S lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l17G lab=pa}
C {lab_pin.sym} 820 1030 0 0 {name=l17D lab=ISQ}
C {lab_pin.sym} 820 1000 0 0 {name=l17B lab=VDD}
T {5 units: I_alpha, 0.55 uA, into ISQ, so MD1 never starves at zero signal; share 2.0 nA} 860 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MPB2
W=12
L=16
nf=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 0 {name=l18S lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l18G lab=pa2}
C {lab_pin.sym} 1220 1030 0 0 {name=l18D lab=IF}
C {lab_pin.sym} 1220 1000 0 0 {name=l18B lab=VDD}
T {3 units: takes MM1's copy of I_alpha out of IF; gate on pa2, behind R2 C2; share 2.6 nA} 1260 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=R1
W=0.35
L=148
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 970 0 0 {name=l19P lab=g1}
C {lab_pin.sym} 1600 1030 0 0 {name=l19M lab=f}
C {lab_pin.sym} 1580 1000 0 0 {name=l19B lab=VSS}
T {with C1 the corner, 191 kHz at tt; the follower adds 6 % to it, and the hold loop at 25 mV 1 %} 1660 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C1 model=cap_mim_m3_1 W=52 L=52 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l20c0 lab=f}
C {lab_pin.sym} 0 1330 0 0 {name=l20c1 lab=VSS}
T {5.4 pF} 60 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MM1
W=7.2
L=4
nf=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1270 0 0 {name=l21D lab=nm}
C {lab_pin.sym} 380 1300 0 0 {name=l21G lab=f}
C {lab_pin.sym} 420 1330 0 0 {name=l21S lab=VSS}
C {lab_pin.sym} 420 1300 0 0 {name=l21B lab=VSS}
T {3 units of MD1's 5: 55 nA into IF at 25 mV; gate under 3 % of C1; share 4.7 nA} 460 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1300 0 0 {name=MMC
W=16
L=0.5
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 1270 0 0 {name=l22D lab=IF}
C {lab_pin.sym} 780 1300 0 0 {name=l22G lab=vb2}
C {lab_pin.sym} 820 1330 0 0 {name=l22S lab=nm}
C {lab_pin.sym} 820 1300 0 0 {name=l22B lab=VSS}
T {cascode: MM1's drain at MD1's whatever IF does; share 0.1 nA} 860 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MCL1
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
C {lab_pin.sym} 1220 1270 0 0 {name=l23D lab=IF}
C {lab_pin.sym} 1180 1300 0 0 {name=l23G lab=IF}
C {lab_pin.sym} 1220 1330 0 0 {name=l23S lab=cl}
C {lab_pin.sym} 1220 1300 0 0 {name=l23B lab=VSS}
T {IF clamp near 0.85 V with no signal} 1260 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MCL2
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
C {lab_pin.sym} 1620 1270 0 0 {name=l24D lab=cl}
C {lab_pin.sym} 1580 1300 0 0 {name=l24G lab=cl}
C {lab_pin.sym} 1620 1330 0 0 {name=l24S lab=VSS}
C {lab_pin.sym} 1620 1300 0 0 {name=l24B lab=VSS}
T {as MCL1} 1660 1240 0 0 0.25 0.25 {}
C {capa.sym} 0 1600 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 1570 0 0 {name=l25p lab=ISQ}
C {lab_pin.sym} 0 1630 0 0 {name=l25m lab=VSS}
T {wire load estimate} 60 1540 0 0 0.25 0.25 {}
C {capa.sym} 400 1600 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 400 1570 0 0 {name=l26p lab=g1}
C {lab_pin.sym} 400 1630 0 0 {name=l26m lab=VSS}
T {wire load estimate} 460 1540 0 0 0.25 0.25 {}
C {capa.sym} 800 1600 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 1570 0 0 {name=l27p lab=f}
C {lab_pin.sym} 800 1630 0 0 {name=l27m lab=VSS}
T {wire load estimate} 860 1540 0 0 0.25 0.25 {}
C {capa.sym} 1200 1600 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 1570 0 0 {name=l28p lab=IF}
C {lab_pin.sym} 1200 1630 0 0 {name=l28m lab=VSS}
T {wire load estimate} 1260 1540 0 0 0.25 0.25 {}
C {capa.sym} 1600 1600 0 0 {name=CW5 m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1600 1570 0 0 {name=l29p lab=IREF}
C {lab_pin.sym} 1600 1630 0 0 {name=l29m lab=VSS}
T {wire load estimate} 1660 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1900 0 0 {name=R2
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1870 0 0 {name=l30P lab=pa}
C {lab_pin.sym} 0 1930 0 0 {name=l30M lab=pa2}
C {lab_pin.sym} -20 1900 0 0 {name=l30B lab=VSS}
T {with C2 and MPB2's gate 1.26 R1 C1: MPB2's copy of I_alpha ramps with MM1's, which waits for the filter (a faster copy takes IF negative at start-up and parks the IF node at its clamp; a slower one leaves IF high and Vc low); no DC current: the levelled state is unchanged} 60 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1900 0 0 {name=C2 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1870 0 0 {name=l31c0 lab=pa2}
C {lab_pin.sym} 400 1930 0 0 {name=l31c1 lab=VDD}
T {2 pF to VDD, as MPB2's source; 1.6 pF more is MPB2's gate} 460 1840 0 0 0.25 0.25 {}
C {capa.sym} 800 1900 0 0 {name=CW6 m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 1870 0 0 {name=l32p lab=pa2}
C {lab_pin.sym} 800 1930 0 0 {name=l32m lab=VDD}
T {wire load estimate} 860 1840 0 0 0.25 0.25 {}
