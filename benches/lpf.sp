* lpf: filter corner at the currents of 25, 79 and 250 mV input
.param amp_mv=79 iinj=0

* supplies, bias current, enable with a real edge
Vdd vdd 0 {vdd}
Ibias 0 ibias 10u
Ven en 0 PWL(0 0 20n 0 21n {vdd})

* source EMF, 200 ohm differential, into the pins and the squarer
Vamp amp 0 {amp_mv*1e-3}
Bsp emfp emfc V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Bsn emfc emfn V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Rsp emfp inp 100
Rsn emfn inn 100

* squarer into the filter, loaded by the inverse square root; probes in each branch
xbias vdd 0 ibias en vcm_in vcm_q vcm_c ibt ibp ibsq ibsl ir bias
xin 0 inp inn gp gn vcm_in vcm_q vga_in
xsq vdd 0 inp inn ibsq isq_s iref_s squarer
Vpsq isq_s isq 0
Vpref iref_s iref 0
xlpf vdd 0 isq iref if_l lpf
Vpif if_l if 0
xinv vdd 0 if ir vcm_c vcp vcn invsqrt

* the squared part of the level, injected as DC with the AC test current
Iinj vdd isq DC {iinj} AC 1

.control
foreach level 25 79 250
  * the squarer's output at the level: its mean over 8 whole cycles
  alterparam amp_mv = $level
  alterparam iinj = 0
  reset
  save vpsq#branch vpref#branch
  tran 25p 0.5u
  meas tran isq_mean avg vpsq#branch from=0.3u to=0.5u
  meas tran iref_mean avg vpref#branch from=0.3u to=0.5u
  let squared = isq_mean - iref_mean

  * the corner at that operating point
  alterparam iinj = $&squared
  alterparam amp_mv = 0
  reset
  save vpif#branch
  ac dec 40 1k 100meg
  let gain_db = db(vpif#branch)
  meas ac g0 find gain_db at=1k
  let target = g0 - 3
  meas ac fc when gain_db=$&target fall=1
  let fc_khz = fc / 1e3
  print squared fc_khz
end
.endc
.end
