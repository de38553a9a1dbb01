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


* coarse run with the modulation on: 7.5 us
save xdut.xlpf.f
tran 1n 7.5u
meas tran f_end avg v(xdut.xlpf.f) from=6.5u to=7.5u

* fine run from the levelled state: 0.3 us, then two AM periods
alterparam ic_f = $&f_end
reset
save emfp emfn xdut.outp xdut.outn car
tran 25p 2.35u
let emf = v(emfp) - v(emfn)
let vout = v(xdut.outp) - v(xdut.outn)
wrdata am.txt emf vout car
.endc
.end
