* chain_am: 80 mV carrier with 1 MHz AM at 30 %, slicer output phase
.include ../spice/agc.spice

.param en0=1

* envelope: 80 mV peak differential, 30 % at 1 MHz
Vamp amp 0 SIN(0.08 0.024 1e6)
.include chain.inc

* every node, held in the fine run's operating point at the levelled state
.include levelled.inc

.control
set wr_singlescale
set wr_vecnames

* the coarse run starts from the operating point (no carrier), not from 0 V
op
let k = 0
foreach node $levelled
  let k = k + 1
  let x = v($node)
  alterparam lv$&k = $&x
end
reset

* coarse run with the modulation on: 12 us, whole AM periods and carrier cycles, so that the fine
* run's source restarts in phase with the state it starts from; 8 us left ss_hot's AM periods
* 0.0054 deg apart in mean phase (sign-off run of the sources of c8081d5). It sets the levelled
* state, at reltol 1e-3 (see chain_range for what that moves); the fine run goes back to the
* sign-off's.
echo "chain_am: coarse run, 12 us"
option reltol=1e-3
save $levelled
tran 1n 12u

* the levelled state: every node at the coarse run's last point
let k = 0
foreach node $levelled
  let k = k + 1
  let x = v($node)[length(v($node)) - 1]
  alterparam lv$&k = $&x
end

* fine run from the levelled state: a 2.1 us lead-in, in which the level moves from the coarse
* run's to the fine run's own (about 1.5 % apart at fast, 1.98 V, 0 C; see the post), the two AM
* periods that the post measures and compares, and two carrier cycles that complete the last
* period's cycles, at 50 ps (500 points a carrier cycle; 25 ps moved the peak-to-peak phase by
* 0.006 deg at tt, design notes)
echo "chain_am: fine run, 4.15 us"
reset
* reset keeps an option set here: back to the sign-off's reltol ([spice] of signoff/agc.toml)
option reltol=1e-4
save emfp emfn xdut.outp xdut.outn car
tran 50p 4.15u
let emf = v(emfp) - v(emfn)
let vout = v(xdut.outp) - v(xdut.outn)
wrdata am.txt emf vout car
.endc
.end
