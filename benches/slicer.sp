* slicer: driven by the VGA at a fixed control voltage, then alone and DC-coupled
.param amp_mv=40 vc=0.1 sweep_on=0

* supplies, bias currents, enable with a real edge
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ibias 0 ibias 10u
Ibias2 0 ibias2 10u
Ven en 0 PWL(0 0 20n 0 21n {vdd})

* source EMF, 200 ohm differential
Vamp amp 0 {amp_mv*1e-3}
Bsp emfp emfc V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Bsn emfc emfn V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Rsp emfp inp 100
Rsn emfn inn 100

* VGA at a fixed control voltage around VCM_C, into slicer_ac and slicer
xbias vdd 0 ibias en vcm_in vcm_q vcm_c ibt ibp ibsq ibsl ir bias
xin 0 inp inn gp gn vcm_in vcm_q vga_in
xvga vdd 0 gp gn outp outn vcp vcn ibt ibp vga
xac 0 outp outn slp sln vcms slicer_ac
xsl vdd 0 slp sln ibsl en vcms car slicer
Vvc vcx 0 {vc}
Ecp vcp vcm_c vcx 0 0.5
Ecn vcn vcm_c vcx 0 -0.5
XLN lout car 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP lout car vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slicer alone, DC-coupled: a slow triangle around its own VCMS through 1 kohm per side
xbias2 vdd 0 ibias2 en vcm_in2 vcm_q2 vcm_c2 ibt2 ibp2 ibsq2 ibsl2 ir2 bias
xsl2 vdd 0 hp hn ibsl2 en vcms2 out2 slicer
Vsweep sweep 0 PWL(0 0 1u 0 {1u+sweep_on*10u} -20m {1u+sweep_on*30u} 20m {1u+sweep_on*50u} -20m)
Bhp hsp 0 V = v(vcms2) + v(sweep)/2
Bhn hsn 0 V = v(vcms2) - v(sweep)/2
Rhp hsp hp 1k
Rhn hsn hn 1k
XLN2 lout2 out2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2 lout2 out2 vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set wr_singlescale
set wr_vecnames

* VGA output at 100 and 200 mV peak differential
foreach level 100 200
  if $level = 100
    alterparam amp_mv = 40
  else
    alterparam amp_mv = 80
  end
  reset
  save emfp emfn outp outn car
  tran 25p 0.6u
  let emf = v(emfp) - v(emfn)
  let vout = v(outp) - v(outn)
  set fname = slicer_{$level}.txt
  wrdata $fname emf vout car
end

* hysteresis: 10 us down to -20 mV, 20 us up to +20 mV, 20 us down to -20 mV
alterparam amp_mv = 0
alterparam sweep_on = 1
reset
save sweep out2
tran 10n 51u
let vin = v(sweep)
let out = v(out2)
wrdata hysteresis.txt vin out
.endc
.end
