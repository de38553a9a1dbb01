* pedestal: zero-signal IF error of the squarer and filter, read at the IF node
.param amp_mv=0 iinj=0

.include control_front.inc

* the levelled IF voltage: the inverse-square-root cell at the squared current of the 25 mV level
xinv vddc 0 ifh ir vcm_c vcp vcn invsqrt
Iifh ifh 0 55n
* the filter's output held there, its current read through Vpif
Ehold if 0 ifh 0 1
* known squared current into the filter's input, for the path's gain
Iinj vddc isq DC {iinj}

.control
set wr_singlescale
set wr_vecnames

* no carrier: the operating point alone, then with 55 nA injected
foreach inj 0 55e-9
  alterparam iinj = $inj
  reset
  op
  let injected = $inj
  let iif = vpif#branch
  let vif = v(if)
  set fname = pedestal_{$inj}.txt
  wrdata $fname injected iif vif
end
.endc
.end
