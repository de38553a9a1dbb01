* chain_am: 80 mV carrier with 1 MHz AM at 30 %, slicer output phase
.include ../spice/agc.spice

.param en0=1 ic_f=0

* envelope: 80 mV peak differential, 30 % at 1 MHz
Vamp amp 0 SIN(0.08 0.024 1e6)
.include chain.inc

* levelled state of the filter capacitor
.ic v(xdut.xlpf.f)={ic_f}

.control
set wr_singlescale
set wr_vecnames

* the first coarse run starts from the filter's operating point, not from 0 V
op
let f_op = v(xdut.xlpf.f)
alterparam ic_f = $&f_op
reset

* coarse run with the modulation on: 7.5 us. It only sets the filter's state, so it runs at
* reltol 1e-3 (see chain_range for what that moves); the fine run goes back to the sign-off's.
echo "chain_am: coarse run, 7.5 us"
option reltol=1e-3
save xdut.xlpf.f
tran 1n 7.5u
meas tran f_end avg v(xdut.xlpf.f) from=6.5u to=7.5u

* fine run from the levelled state: 0.3 us, then two AM periods, at 50 ps (500 points a
* carrier cycle; 25 ps moved the peak-to-peak phase by 0.006 deg at tt, design notes)
echo "chain_am: fine run, 2.35 us"
alterparam ic_f = $&f_end
reset
* reset keeps an option set here: back to the sign-off's reltol ([spice] of signoff/agc.toml)
option reltol=1e-4
save emfp emfn xdut.outp xdut.outn car
tran 50p 2.35u
let emf = v(emfp) - v(emfn)
let vout = v(xdut.outp) - v(xdut.outn)
wrdata am.txt emf vout car
.endc
.end
