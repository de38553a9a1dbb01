* hard limiter for the AM-PM comparison

.subckt limiter VDD VSS INP INN IB OUTP OUTN

* Three DC-coupled stages give 28 dB at tt and 22 dB at ff_hot, where 25 mV still limits
* within 0.5 dB. No more gain is used, because a harder-driven limiter moves its crossings more.

* reference diode: the 10 uA copy in, one 3 um finger at L = 1 so the tails copy it by finger count
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input common mode: 20 uA into 10 kohm sits at VDD - 0.2 V, near the stages' own output level
XMR VCMI IB VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XRR VDD VCMI VSS sky130_fd_pr__res_high_po W=1 L=30
XCR VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* input bias: 20 kohm a side, 0.5 % of the 200 ohm source's EMF lost
XRIP VCMI INP VSS sky130_fd_pr__res_high_po W=1 L=60
XRIN VCMI INN VSS sky130_fd_pr__res_high_po W=1 L=60

* stage 1: 0.53 mA tail (52 fingers); 40 um pair at 6.6 uA/um for gm/Id 19 at minimum length
XT1 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=156 L=1 nf=52 ad=22.62 as=23.49 pd=171.1 ps=177.7
XM11 O1N INP T1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM12 O1P INN T1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* stage 1 loads: 1.14 kohm, 0.6 V swing, gain 4.1 with the pair's own 2.8 kohm; a wider swing
* would drive the next pair into triode at its peaks at ss_cold
XR11 VDD O1N VSS sky130_fd_pr__res_high_po W=2 L=5.8
XR12 VDD O1P VSS sky130_fd_pr__res_high_po W=2 L=5.8

* stage 2: as stage 1
XT2 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=156 L=1 nf=52 ad=22.62 as=23.49 pd=171.1 ps=177.7
XM21 O2N O1P T2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM22 O2P O1N T2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XR21 VDD O2N VSS sky130_fd_pr__res_high_po W=2 L=5.8
XR22 VDD O2P VSS sky130_fd_pr__res_high_po W=2 L=5.8

* output stage: 0.76 mA tail (75 fingers), the most current, since it drives the slicer's coupling
XT3 T3 IB VSS VSS sky130_fd_pr__nfet_01v8 W=225 L=1 nf=75 ad=33.06 as=33.06 pd=250 ps=250
XM31 OUTN O2P T3 VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XM32 OUTP O2N T3 VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* output loads: 0.26 kohm, so the switched tail gives 200 mV peak differential (gain 1.6)
XR31 VDD OUTN VSS sky130_fd_pr__res_high_po W=4 L=1.93
XR32 VDD OUTP VSS sky130_fd_pr__res_high_po W=4 L=1.93

* wire loads
CW1P O1P VSS 3f
CW1N O1N VSS 3f
CW2P O2P VSS 3f
CW2N O2N VSS 3f
CWOP OUTP VSS 3f
CWON OUTN VSS 3f

.ends limiter
