* netlist of the bench
.subckt vga VDD VSS GP1 GN1 GP2 GN2 OUTP OUTN SP SN MID IBP PC
.ends vga
