* bondedphase-agc top level

.subckt agc VDD VSS INP INN IBIAS EN CAR

* bias and references
xbias VDD VSS IBIAS EN VCM_IN VCM_Q VCM_C IBT IBP IBSQ IBSL IR bias

* signal path
xin VSS INP INN GP GN VCM_IN VCM_Q vga_in
xvga VDD VSS GP GN OUTP OUTN VCP VCN IBT IBP vga
xac VSS OUTP OUTN SLP SLN VCMS slicer_ac
xsl VDD VSS SLP SLN IBSL EN VCMS CAR slicer

* gain control, feed-forward
xsq VDD VSS INP INN IBSQ ISQ IREF squarer
xlpf VDD VSS ISQ IREF IF lpf
xinv VDD VSS IF IR VCM_C VCP VCN invsqrt

.ends agc
