* control fixture, inputs: the squarer with the bias and input network of the chain, a probe in
* each of its branches (nodes isq and iref). The deck defines amp_mv (peak differential EMF, mV).

* supplies (the control path on its own), bias current, enable high from t = 0
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Ibias 0 ibias 10u
Ven en 0 {vdd}

* source EMF, 200 ohm differential, as in the chain
Vamp amp 0 {amp_mv*1e-3}
Bsp emfp emfc V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Bsn emfc emfn V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Rsp emfp inp 100
Rsn emfn inn 100

* squarer with the bias and input network of the chain, probes in each branch
xbias vdd 0 ibias en vcm_in vcm_c ibt ibp ibsq ibsl ir bias
xin 0 inp inn gp1 gn1 gp2 gn2 vcm_in vg1 vg2 vga_in
* quad gate bias: no dc current, held here in place of the vga
Vvg1 vg1 vcm_in 0
Vvg2 vg2 vcm_in 0
xsq vddc 0 inp inn ibsq isq_s iref_s squarer
Vpsq isq_s isq 0
Vpref iref_s iref 0
