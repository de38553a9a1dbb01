* cm_loop: loop gain of the VGA's common-mode loop, broken between CMO and CMI
.param amp_mv=0 vc=0.38 en0=1

* the block fixture, with the loop opened at the CM amplifier's output
Vamp amp 0 0
Vvc vcx 0 {vc}
.include source.inc
xbias vdd 0 ibias en vcm_in vcm_c ibt ibp ibsq ibsl ir bias
xin 0 inp inn gp1 gn1 gp2 gn2 vcm_in vg1 vg2 vga_in
xsq vdd 0 inp inn ibsq isq iref squarer
xvga vdd 0 gp1 gn1 gp2 gn2 outp outn sp sn mid ibp pc vga
xctl vdd 0 sp sn mid pc vcp vcn ibt ibp vg1 vg2 cmo cmi vga_ctl
xac 0 outp outn slp sln vcms slicer_ac
xsl vdd 0 slp sln ibsl en vcms car slicer
XDSQ isq isq 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDREF iref iref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ecp vcp vcm_c vcx 0 0.5
Ecn vcm_c vcn vcx 0 0.5

* break: DC closes through the inductor, AC enters CMI through the capacitor
Lbreak cmo cmi 1e9
Cinject cmi inject 1
Vinject inject 0 dc 0 ac 1
* the gate that CMO drives in the closed loop, kept as its load
XMXLOAD 0 cmo 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames

* loop gain at the bottom and top of the control range
foreach v 0.038 0.38
  alterparam vc = $v
  reset
  * from 1 Hz: the degenerated loads put the dominant pole below 1 kHz
  ac dec 40 1 1e10
  let loop = -v(cmo) / v(cmi)
  let loop_mag = mag(loop)
  let loop_deg = 180 / pi * cph(loop)
  set fname = cm_loop_{$v}.txt
  wrdata $fname loop_mag loop_deg
end
.endc
.end
