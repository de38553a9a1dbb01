* vga: the VGA at the control voltages that level 25 and 250 mV, loaded by the slicer
.param amp_mv=25 vc=0.25

* supplies, bias current, enable with a real edge
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ibias 0 ibias 10u
Ven en 0 PWL(0 0 20n 0 21n {vdd})

* source EMF, 200 ohm differential
Vamp amp 0 {amp_mv*1e-3}
Bsp emfp emfc V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Bsn emfc emfn V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Rsp emfp inp 100
Rsn emfn inn 100

* control voltage around VCM_C, as the inverse-square-root cell sets it
Vcp vcp vcm_c {vc/2}
Vcn vcm_c vcn {vc/2}

* bias, input network, VGA and its load: slicer_ac, slicer and the 50 fF gate
xbias vdd 0 ibias en vcm_in vcm_q vcm_c ibt ibp ibsq ibsl ir bias
xin 0 inp inn gp gn vcm_in vcm_q vga_in
xvga vdd 0 gp gn outp outn vcp vcn ibt ibp vga
xac 0 outp outn slp sln vcms slicer_ac
xsl vdd 0 slp sln ibsl en vcms car slicer
XLN lout car 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP lout car vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set wr_singlescale
set wr_vecnames

* top and bottom of the gain range
foreach level 25 250
  if $level = 25
    alterparam vc = 0.25
  else
    alterparam vc = 0.025
  end
  alterparam amp_mv = $level
  reset
  save emfp emfn outp outn
  save @m.xvga.xmq1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvga.xmq1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xvga.xmq2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvga.xmq2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xvga.xmq3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvga.xmq3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xvga.xmq4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvga.xmq4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xvga.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xvga.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xvga.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xvga.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  tran 25p 0.6u
  let emf = v(emfp) - v(emfn)
  let vout = v(outp) - v(outn)
  let vds_mq1 = @m.xvga.xmq1.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat_mq1 = @m.xvga.xmq1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vds_mq2 = @m.xvga.xmq2.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat_mq2 = @m.xvga.xmq2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vds_mq3 = @m.xvga.xmq3.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat_mq3 = @m.xvga.xmq3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vds_mq4 = @m.xvga.xmq4.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat_mq4 = @m.xvga.xmq4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vds_mc1 = @m.xvga.xmc1.msky130_fd_pr__nfet_01v8[vds]
  let vdsat_mc1 = @m.xvga.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
  let vds_mc2 = @m.xvga.xmc2.msky130_fd_pr__nfet_01v8[vds]
  let vdsat_mc2 = @m.xvga.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  set fname = vga_{$level}.txt
  wrdata $fname emf vout vds_mq1 vdsat_mq1 vds_mq2 vdsat_mq2 vds_mq3 vdsat_mq3 vds_mq4 vdsat_mq4 vds_mc1 vdsat_mc1 vds_mc2 vdsat_mc2
end
.endc
.end
