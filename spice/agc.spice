* bondedphase-agc top level
.include routes.spice

.subckt agc VDD VSS INP INN IBIAS EN CAR

* bias and references
xbias VDD VSS IBIAS EN VCM_IN VCM_C IBT IBP IBSQ IBSL IR bias

* signal path
xin VSS INP INN GP1 GN1 GP2 GN2 VCM_IN VG1 VG2 vga_in
xvga VDD VSS GP1 GN1 GP2 GN2 OUTP OUTN SP SN MID IBP PC vga
xrt VSS GP1 GN1 GP2 GN2 OUTP OUTN vga_routes
xctl VDD VSS SP SN MID PC VCP VCN IBT IBP VG1 VG2 CMC CMC vga_ctl
xac VSS OUTP OUTN SLP SLN VCMS slicer_ac
xsl VDD VSS SLP SLN IBSL EN VCMS CAR slicer

* gain control, feed-forward
xsq VDD VSS INP INN IBSQ ISQ IREF squarer
xlpf VDD VSS ISQ IREF IF ISQ IREF lpf
xinv VDD VSS IF IR VCM_C VCP VCN invsqrt

.ends agc
