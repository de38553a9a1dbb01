* lpf: filter corner and control law of the control path alone
.param amp_mv=25 isqx=0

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

* control path with the bias and input network of the chain, probes in each branch
xbias vdd 0 ibias en vcm_in vcm_c ibt ibp ibsq ibsl ir bias
xin 0 inp inn gp1 gn1 gp2 gn2 vcm_in vg1 vg2 vga_in
* quad gate bias: no dc current, held here in place of the vga
Vvg1 vg1 vcm_in 0
Vvg2 vg2 vcm_in 0
xsq vddc 0 inp inn ibsq isq_s iref_s squarer
Vpsq isq_s isq 0
Vpref iref_s iref 0
xlpf vddc 0 isq iref if_l lpf
Vpif if if_l 0
xinv vddc 0 if ir vcm_c vcp vcn invsqrt

* ac drive; its dc part sets the squared part of a level at the operating point
Iac vddc isq DC {isqx} AC 1

.control
set wr_singlescale
set wr_vecnames
foreach level 25 44 79 141 250
  * settle: over 7 filter time constants at the slowest corner
  * A 1 ns step overstates the squared part at 25 mV by about 20 %: 0.1 ns keeps it near 1 %.
  alterparam amp_mv = $level
  alterparam isqx = 0
  reset
  save emfp emfn vcp vcn vpsq#branch vpref#branch vpif#branch vddc#branch
  tran 0.1n 7.5u 7u 0.1n
  let emf = v(emfp) - v(emfn)
  let vc = v(vcp) - v(vcn)
  let isq = vpsq#branch
  let iref = vpref#branch
  let iif = vpif#branch
  let idd = vddc#branch
  set fname = law_{$level}.txt
  wrdata $fname emf vc isq iref iif idd

  * corner of IF at the mean currents of this level
  if $level = 25 | $level = 79 | $level = 250
    meas tran isq_mean avg vpsq#branch from=7u to=7.5u
    meas tran iref_mean avg vpref#branch from=7u to=7.5u
    let squared = isq_mean - iref_mean
    alterparam isqx = $&squared
    reset
    save vpif#branch
    ac dec 40 1k 100meg
    let gain_db = db(vpif#branch)
    meas ac g0 find gain_db at=1k
    let target = g0 - 3
    meas ac fc when gain_db=$&target fall=1
    let fc_khz = fc / 1e3
    echo "fc_khz = $&fc_khz"
  end
end
.endc
.end
