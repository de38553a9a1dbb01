* netlist of the bench
.subckt lpf VDD VSS ISQ IREF IF
.ends lpf
