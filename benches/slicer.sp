* slicer: driven by the VGA at 100 and 200 mV, then alone and DC-coupled
.param amp_mv=40 vc=0.15 en0=1 sweep_on=0

* EMF amplitude and the bench's fixed control voltage
Vamp amp 0 {amp_mv*1e-3}
Vvc vcx 0 {vc}
.include block.inc

* slicer alone, DC-coupled: a slow triangle around its own VCMS through 1 kohm per side; +-100 mV,
* so that a load that latches still switches inside the sweep and shows its hysteresis
.include slicer_alone.inc
Vsweep sweep 0 PWL(0 0 1u 0 11u {-100m*sweep_on} 51u {100m*sweep_on} 91u {-100m*sweep_on})

.control
set wr_singlescale
set wr_vecnames

* VGA output at 100 and 200 mV peak differential: the EMF found by secant steps on
* coarse runs (the gain moves with the level), then one fine run; the envelope settles
* within 0.6 us
set emf_mv = 40
foreach level 100 200
  set done = 0
  set emf_old = 0
  repeat 4
    if $done = 0
      alterparam amp_mv = $emf_mv
      reset
      save outp outn
      tran 100p 0.9u
      let vout = v(outp) - v(outn)
      meas tran vga_top max vout from=0.6u to=0.9u
      meas tran vga_bottom min vout from=0.6u to=0.9u
      let size_mv = (vga_top - vga_bottom) / 2 * 1e3
      echo "EMF $emf_mv mV: VGA output $&size_mv mV"
      if abs(size_mv / $level - 1) < 0.01
        set done = 1
      else
        if $emf_old = 0
          let emf_next = $emf_mv * $level / size_mv
        else
          let emf_next = $emf_mv + ($level - size_mv) * ($emf_mv - $emf_old) / (size_mv - $size_old)
        end
        set emf_old = $emf_mv
        set size_old = "$&size_mv"
        set emf_mv = "$&emf_next"
      end
    end
  end
  * the fine run at 50 ps: 500 points a carrier cycle; 25 ps moved the AM-PM by 0.005 deg
  * and the duty by 0.01 % at tt (design notes)
  echo "slicer: $level mV: fine run at an EMF of $emf_mv mV"
  alterparam amp_mv = $emf_mv
  reset
  save emfp emfn outp outn car
  tran 50p 0.9u
  let emf = v(emfp) - v(emfn)
  let vout = v(outp) - v(outn)
  set fname = slicer_{$level}.txt
  wrdata $fname emf vout car
  * the next level starts from twice this EMF
  let emf_next = 2 * $emf_mv
  set emf_mv = "$&emf_next"
end

* hysteresis: 10 us down to -100 mV, 40 us up to +100 mV, 40 us down to -100 mV, at 5 ns
* (25 uV a step)
echo "slicer: hysteresis sweep"
alterparam amp_mv = 0
alterparam sweep_on = 1
reset
save sweep out2
tran 5n 91u
let vin = v(sweep)
let out = v(out2)
wrdata hysteresis.txt vin out
.endc
.end
