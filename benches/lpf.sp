* lpf: filter corner at the currents of 25, 79 and 250 mV input
.param amp_mv=79 iinj=0 isq0=10u iref0=10u

* supplies, bench currents, common-mode reference
Vdd vdd 0 {vdd}
Ib ib 0 10u
Ir vdd ir 1u
Vcmc vcm_c 0 0.9

* source EMF, 200 ohm differential, pins at 0.9 V as vga_in biases them
Vamp amp 0 {amp_mv*1e-3}
Bsp emfp emfc V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Bsn emfc emfn V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Vcm emfc 0 0.9
Rsp emfp inp 100
Rsn emfn inn 100

* squarer, probes in each branch
xsq vdd 0 inp inn ib isq_s iref_s squarer
Vpsq isq_s isq_m 0
Vpref iref_s iref_m 0
Rdump isq_m 0 1
Rdumr iref_m 0 1

* filter fed by DC currents at the level, loaded by the inverse square root
Isq vdd isq DC {isq0} AC 1
Iref vdd iref DC {iref0}
xlpf vdd 0 isq iref if_l lpf
Vpif if_l if 0
xinv vdd 0 if ir vcm_c vcp vcn invsqrt

.control
foreach level 25 79 250
  * mean squarer currents over whole cycles
  alterparam amp_mv = $level
  reset
  save vpsq#branch vpref#branch
  tran 25p 0.5u
  meas tran isq_mean avg vpsq#branch from=0.3u to=0.5u
  meas tran iref_mean avg vpref#branch from=0.3u to=0.5u

  * corner of IF at those currents
  alterparam isq0 = $&isq_mean
  alterparam iref0 = $&iref_mean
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
.endc
.end
