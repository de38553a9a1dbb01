* four fingers of one device, a shorted dummy, a resistor and a wiring capacitor
.subckt core OUT G S VDD
Cw0 G OUT 1.5e-15
X0 OUT G S S sky130_fd_pr__nfet_01v8_lvt ad=1.8125 pd=13.08 as=0.90625 ps=6.54 w=6.25 l=1
X1 S G OUT S sky130_fd_pr__nfet_01v8_lvt ad=0.90625 pd=6.54 as=1.8125 ps=13.08 w=6.25 l=1
X2 OUT G S S sky130_fd_pr__nfet_01v8_lvt ad=1.8125 pd=13.08 as=0.90625 ps=6.54 w=6.25 l=1
X3 S G OUT S sky130_fd_pr__nfet_01v8_lvt ad=0.90625 pd=6.54 as=1.8125 ps=13.08 w=6.25 l=1
X4 S S S S sky130_fd_pr__nfet_01v8_lvt ad=1.8125 pd=13.08 as=0.90625 ps=6.54 w=6.25 l=1
X5 OUT VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=1.3775 pd=9.79 as=1.3775 ps=9.79 w=9.5 l=1
X6 OUT G VSS sky130_fd_pr__res_high_po_0p35 l=25
.ends
