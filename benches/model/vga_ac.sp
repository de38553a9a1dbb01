* model fit: VGA gain, phase and output impedance at 40 MHz against Vc, block fixture
.include @HEADER@
.include @NETLIST@
.options reltol=1e-4
.param amp_mv=0 vc=0.1 en0=1 zout=0

Vamp amp 0 {amp_mv*1e-3}
Vvc vcx 0 {vc}
.include @BENCHES@/block.inc

* 1 V differential EMF for .ac: a Norton current into the 200 ohm source
Iemf inn inp dc 0 ac {5m*(1-zout)}
* 1 A into the outputs, EMF off, for the output impedance
Iout outn outp dc 0 ac {zout}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output and pins against the EMF at each Vc
set vlist = ( )
set olist = ( )
set qlist = ( )
set plist = ( )
set rlist = ( )
foreach v @VC_LIST@
  alterparam vc = $v
  reset
  ac lin 1 40e6 40e6
  let out_re = real(v(outp) - v(outn))
  let out_im = imag(v(outp) - v(outn))
  let pin_re = real(v(inp) - v(inn))
  let pin_im = imag(v(inp) - v(inn))
  set vlist = ( $vlist $v )
  set olist = ( $olist "($&out_re)" )
  set qlist = ( $qlist "($&out_im)" )
  set plist = ( $plist "($&pin_re)" )
  set rlist = ( $rlist "($&pin_im)" )
end
setplot new
compose ac_vc values $vlist
compose out_re values $olist
compose out_im values $qlist
compose pin_re values $plist
compose pin_im values $rlist
settype notype ac_vc
setscale ac_vc
wrdata vga_ac.txt out_re out_im pin_re pin_im

* differential output impedance in the middle of the range, about the carrier
alterparam vc = @VC_MID@
alterparam zout = 1
reset
ac lin 4 20e6 80e6
let z_re = real(v(outp) - v(outn))
let z_im = imag(v(outp) - v(outn))
wrdata vga_zout.txt z_re z_im
.endc
.end
