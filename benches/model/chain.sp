* model: the Verilog-A chain, levelled at each level, then 1 kHz AM at 30 %
* Fixed steps, no truncation-error control, Newton to 1e-7: at reltol 1e-4 Newton stops one
* linearisation short on the squarer, an error of one sign that the filter adds up (Vc 1.5 %
* high at 32 steps a carrier cycle), and steps chosen by the truncation error differ with the
* level, which moves the 1 kHz figure by as much as it measures.
.options reltol=1e-7 trtol=1e9 interp
.control
pre_osdi @OSDI@
.endc
@MODELS@
.param amp_mv=25 depth=0 t_am=@AM_FROM@

* source EMF, 200 ohm differential, with its envelope
Bamp amp 0 V = {amp_mv*1e-3}*(1 + {depth}*sin(2*3.14159265358979*1e3*max(time - {t_am}, 0)))
Bsp emfp emfc V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Bsn emfc emfn V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Vemfc emfc 0 0
Rsp emfp inp 100
Rsn emfn inn 100

* control path, VGA and slicer
Nctl inp inn vcp vcn agc_control_fit
Nvga inp inn vcp vcn outp outn agc_vga_fit
Nsl outp outn car agc_slicer_fit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each level: 7.5 us to level (over 7 filter time constants), then 0.5 us measured
foreach level @LEVELS@
  alterparam amp_mv = $level
  alterparam depth = 0
  reset
  save emfp emfn outp outn vcp vcn
  tran 25p 8u 6.5u 25p
  let emf = v(emfp) - v(emfn)
  let vout = v(outp) - v(outn)
  let vc = v(vcp) - v(vcn)
  set fname = model_{$level}.txt
  wrdata $fname emf vout vc
end

* 1 kHz AM from the levelled state over two audio cycles, 16 points a carrier cycle
alterparam amp_mv = @AM_LEVEL@
alterparam depth = @AM_DEPTH@
reset
save emfp emfn outp outn
tran 1.5625n @AM_STOP@ @AM_FROM@ 1.5625n
let emf = v(emfp) - v(emfn)
let vout = v(outp) - v(outn)
wrdata model_am1k.txt emf vout
.endc
.end
