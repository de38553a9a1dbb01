* cm_loop: loop gain of the VGA's common-mode loop, broken between CMO and CMI, with Vc set by
* the control path itself: squarer, filter and inverse square root are live, and a DC current
* into ISQ stands for the carrier's squared current, 0 to 9 uA (Vc from the top of the control
* range to its bottom). The loop's own common-mode signal reaches the pins, and the squarer, filter
* and inverse square root carry part of it to Vc; just under the ceiling, where the inverse square
* root is steepest, that costs margin which an ideal Vc does not show.
.param amp_mv=0 isq_ua=0 en0=1

* the agc top level's blocks, with the loop opened at the CM amplifier's output; the EMF shorted
Vamp amp 0 0
.include source.inc
.include ../spice/routes.spice
xbias vdd 0 ibias en vcm_in vcm_c ibt ibp ibsq ibsl ir bias
xin 0 inp inn gp1 gn1 gp2 gn2 vcm_in vg1 vg2 vga_in
xvga vdd 0 gp1 gn1 gp2 gn2 outp outn sp sn mid ibp pc vga
xrt 0 gp1 gn1 gp2 gn2 outp outn vga_routes
xctl vdd 0 sp sn mid pc vcp vcn ibt ibp vg1 vg2 cmo cmi vga_ctl
xac 0 outp outn slp sln vcms slicer_ac
xsl vdd 0 slp sln ibsl en vcms car slicer
xsq vdd 0 inp inn ibsq isq iref squarer
xlpf vdd 0 isq iref if isq iref lpf
xinv vdd 0 if ir vcm_c vcp vcn invsqrt
* the carrier's squared current, into the filter's input beside the squarer's own
Isq 0 isq {isq_ua * 1e-6}

* break: DC closes through the inductor, AC enters CMI through the capacitor
Lbreak cmo cmi 1e9
Cinject cmi inject 1
Vinject inject 0 dc 0 ac 1
* the gate that CMO drives in the closed loop, kept as its load
XMXLOAD 0 cmo 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames

* loop gain across the control range; the post reads each file's Vc and takes the worst margin
foreach i 0 0.1 0.15 0.2 0.3 0.5 1 2 4 9
  alterparam isq_ua = $i
  reset
  op
  let vcop = v(vcp) - v(vcn)
  set vcs = "$&vcop"
  * from 1 Hz: the degenerated loads put the dominant pole below 1 kHz
  ac dec 40 1 1e10
  let loop = -v(cmo) / v(cmi)
  let loop_mag = mag(loop)
  let loop_deg = 180 / pi * cph(loop)
  let vc = loop_mag * 0 + $vcs
  set fname = cm_loop_isq_{$i}ua.txt
  wrdata $fname loop_mag loop_deg vc
end
.endc
.end
