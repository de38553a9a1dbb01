* probe copies of the drawn VGA core's devices, for headroom
* An extracted core renumbers its devices, so Vds and Vdsat are read from kit devices of the
* same sizes held at the core's terminal voltages. The copies draw their current from the
* controlled sources, never from the core's nets.
.subckt core_probe VDD GP1 GN1 GP2 GN2 OUTP OUTN SP SN IBP PC

* the core's terminal voltages
Evdd vdd_c 0 VDD 0 1
Egp1 gp1_c 0 GP1 0 1
Egn1 gn1_c 0 GN1 0 1
Egp2 gp2_c 0 GP2 0 1
Egn2 gn2_c 0 GN2 0 1
Eoutp outp_c 0 OUTP 0 1
Eoutn outn_c 0 OUTN 0 1
Esp sp_c 0 SP 0 1
Esn sn_c 0 SN 0 1
Eibp ibp_c 0 IBP 0 1
Epc pc_c 0 PC 0 1

* quad, body to source
XMQ1 outn_c gp1_c sp_c sp_c sky130_fd_pr__nfet_01v8_lvt L=1 W=25 nf=4 ad=3.625 as=5.4375 pd=26.16 ps=39.24
XMQ2 outp_c gn1_c sp_c sp_c sky130_fd_pr__nfet_01v8_lvt L=1 W=25 nf=4 ad=3.625 as=5.4375 pd=26.16 ps=39.24
XMQ3 outp_c gp2_c sn_c sn_c sky130_fd_pr__nfet_01v8_lvt L=1 W=25 nf=4 ad=3.625 as=5.4375 pd=26.16 ps=39.24
XMQ4 outn_c gn2_c sn_c sn_c sky130_fd_pr__nfet_01v8_lvt L=1 W=25 nf=4 ad=3.625 as=5.4375 pd=26.16 ps=39.24

* fixed and controlled absorbers
XMA1 outp_c ibp_c vdd_c vdd_c sky130_fd_pr__pfet_01v8 L=1 W=190 nf=20 ad=27.55 as=30.305 pd=195.8 ps=215.38
XMA2 outn_c ibp_c vdd_c vdd_c sky130_fd_pr__pfet_01v8 L=1 W=190 nf=20 ad=27.55 as=30.305 pd=195.8 ps=215.38
XMB1 outp_c pc_c vdd_c vdd_c sky130_fd_pr__pfet_01v8 L=1 W=60 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
XMB2 outn_c pc_c vdd_c vdd_c sky130_fd_pr__pfet_01v8 L=1 W=60 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
.ends core_probe
