* block fixture: the source fixture around the VGA with its input network, the squarer on the
* pins, and its load (slicer_ac, slicer and the gate). The deck also defines the node vcx, the
* control voltage Vc that the inverse-square-root cell would set, differential around VCM_C.
.include source.inc
.include ../spice/routes.spice

xbias vdd 0 ibias en vcm_in vcm_c ibt ibp ibsq ibsl ir bias
xin 0 inp inn gp1 gn1 gp2 gn2 vcm_in vg1 vg2 vga_in
xsq vdd 0 inp inn ibsq isq iref squarer
xvga vdd 0 gp1 gn1 gp2 gn2 outp outn sp sn mid ibp pc vga
xrt 0 gp1 gn1 gp2 gn2 outp outn vga_routes
xctl vdd 0 sp sn mid pc vcp vcn ibt ibp vg1 vg2 cmc cmc vga_ctl
xac 0 outp outn slp sln vcms slicer_ac
xsl vdd 0 slp sln ibsl en vcms car slicer

* squarer outputs into diodes, as the filter's inputs
XDSQ isq isq 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDREF iref iref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control voltage around VCM_C, as the inverse-square-root cell sets it
Ecp vcp vcm_c vcx 0 0.5
Ecn vcm_c vcn vcx 0 0.5
