* chain_step: settling after 10 dB input steps, up and down
.include ../spice/agc.spice

.param en0=1
.param first=0.079 second=0.25 step1=100u step2=106u

* envelope: first level, a 20 ns step to the second at step1, back at step2
Vamp amp 0 PWL(0 {first} {step1} {first} {step1+20n} {second} {step2} {second} {step2+20n} {first})
.include chain.inc

* every node, held in the stepped run's operating point at the levelled state
.include levelled.inc

.control
set wr_singlescale
set wr_vecnames

* the first coarse run starts from the operating point (no carrier), not from 0 V
op
let k = 0
foreach node $levelled
  let k = k + 1
  let x = v($node)
  alterparam lv$&k = $&x
end
reset

foreach run 1 2
  if $run = 1
    alterparam first = 0.079
    alterparam second = 0.25
    set fname = step_high.txt
  else
    alterparam first = 0.025
    alterparam second = 0.079
    set fname = step_low.txt
  end

  * coarse run at the first level, steps held off, 7.5 us (300 carrier cycles, so that the
  * source restarts in phase); it sets the levelled state at reltol 1e-3, and the stepped run
  * goes back to the sign-off's reltol
  echo "chain_step: $fname: coarse run, 7.5 us"
  alterparam step1 = 100u
  alterparam step2 = 106u
  reset
  option reltol=1e-3
  save $levelled
  tran 1n 7.5u

  * the levelled state: every node at the coarse run's last point
  let k = 0
  foreach node $levelled
    let k = k + 1
    let x = v($node)[length(v($node)) - 1]
    alterparam lv$&k = $&x
  end

  * from the levelled state: step at 0.5 us, back at 6.5 us, 8.5 us to settle after it
  alterparam step1 = 0.5u
  alterparam step2 = 6.5u
  echo "chain_step: $fname: stepped run, 15 us"
  reset
  * reset keeps an option set here: back to the sign-off's reltol ([spice] of signoff/agc.toml)
  option reltol=1e-4
  save xdut.outp xdut.outn amp
  tran 0.5n 15u
  let vout = v(xdut.outp) - v(xdut.outn)
  wrdata $fname vout amp
end
.endc
.end
