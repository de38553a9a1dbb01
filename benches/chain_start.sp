* chain_start: the chain from the disabled state, EN rising with the carrier on at 25 and 250 mV
.include ../spice/agc.spice

.param amp_mv=25 en0=0

Vamp amp 0 {amp_mv*1e-3}
.include chain.inc

.control
set wr_singlescale
set wr_vecnames
foreach level 25 250
  * operating point with EN low and no .ic: every capacitor starts disabled
  alterparam amp_mv = $level
  reset
  save en xdut.outp xdut.outn
  * EN rises at 20 ns; 20 us shows the final level past the row's 10 us: at 25 mV Vc first leaves its
  * ceiling after 12 us (design notes, start-up), so 14 us showed no final level
  tran 1n 20u
  let enable = v(en)
  let vout = v(xdut.outp) - v(xdut.outn)
  set fname = start_{$level}.txt
  wrdata $fname enable vout
end
.endc
.end
