* limiter: a hard limiter of the IP's supply current through the same phase measurement
.include limiter.spice

.param amp_mv=25 en0=1

* EMF amplitude
Vamp amp 0 {amp_mv*1e-3}
.include source.inc

* the limiter on its own supply, so that its current is read alone; the bias block's IBT copy
* of the 10 uA reference biases it, and IBSL the slicer
Vlim vddlim 0 {vdd}
xbias vdd 0 ibias en vcm_in vcm_c ibt ibp ibsq ibsl ir bias
xlim vddlim 0 inp inn ibt outp outn limiter
xac 0 outp outn slp sln vcms slicer_ac
xsl vdd 0 slp sln ibsl en vcms car slicer

* 1 V differential EMF for .ac: a Norton current into the 200 ohm source
Iemf inn inp dc 0 ac 5m

.control
set wr_singlescale
set wr_vecnames

* small-signal gain from the EMF
ac dec 40 1e6 1e11
let gain = mag(v(outp) - v(outn))
let gain_deg = 180 / pi * cph(v(outp) - v(outn))
wrdata limiter_ac.txt gain gain_deg

* each level from its operating point with EN high
foreach level 25 44 79 141 250
  alterparam amp_mv = $level
  reset
  save emfp emfn outp outn vlim#branch
  tran 25p 0.6u
  let emf = v(emfp) - v(emfn)
  let vout = v(outp) - v(outn)
  let idd = vlim#branch
  set fname = limiter_{$level}.txt
  wrdata $fname emf vout idd
end
.endc
.end
