* lpf: filter corner and control law of the control path alone
.param amp_mv=25 isqx=0

.include control.inc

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
