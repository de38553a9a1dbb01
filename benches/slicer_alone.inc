* slicer alone, DC-coupled: the deck's differential drive on node sweep, around the slicer's
* own VCMS, through 1 kohm per side, into the 50 fF gate load; its own bias block.
Ibias2 0 ibias2 10u
xbias2 vdd 0 ibias2 en vcm_in2 vcm_c2 ibt2 ibp2 ibsq2 ibsl2 ir2 bias
xsl2 vdd 0 hp hn ibsl2 en vcms2 out2 slicer
Bhp hsp 0 V = v(vcms2) + v(sweep)/2
Bhn hsn 0 V = v(vcms2) - v(sweep)/2
Rhp hsp hp 1k
Rhn hsn hn 1k
XLN2 lout2 out2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2 lout2 out2 vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
