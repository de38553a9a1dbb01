* model fit: control path alone, as the lpf bench drives it
.include @HEADER@
.include @NETLIST@
.options reltol=1e-4
.param amp_mv=25 isqx=0

.include @BENCHES@/control.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ceiling: Vc with no signal
alterparam amp_mv = 0
reset
op
let vc = v(vcp) - v(vcn)
echo "$&vc" > ctl_ceiling.txt

foreach level @LEVELS@
  * over 7 filter time constants at the slowest corner, at 0.1 ns as the lpf bench
  alterparam amp_mv = $level
  alterparam isqx = 0
  reset
  save emfp emfn inp inn vcp vcn vpsq#branch vpref#branch vpif#branch
  tran 0.1n 7.5u 7u 0.1n
  let emf = v(emfp) - v(emfn)
  let vpin = v(inp) - v(inn)
  let vc = v(vcp) - v(vcn)
  let isq = vpsq#branch
  let iref = vpref#branch
  let iif = vpif#branch
  set fname = ctl_{$level}.txt
  wrdata $fname emf vpin vc isq iref iif

  * filter corner at the mean currents of the middle level
  if $level = @CORNER_LEVEL@
    meas tran isq_mean avg vpsq#branch from=7u to=7.5u
    meas tran iref_mean avg vpref#branch from=7u to=7.5u
    let squared = isq_mean - iref_mean
    alterparam isqx = $&squared
    reset
    save vpif#branch
    ac dec 40 1k 100meg
    let gain = mag(vpif#branch)
    wrdata ctl_ac.txt gain
  end
end
.endc
.end
