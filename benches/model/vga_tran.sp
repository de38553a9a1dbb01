* model fit and comparison: VGA levelled at each level's Vc, block fixture
.include @HEADER@
.include @NETLIST@
.options reltol=1e-4
.param amp_mv=25 vc=0.1 en0=1

Vamp amp 0 {amp_mv*1e-3}
Vvc vcx 0 {vc}
.include @BENCHES@/block.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set runs = ( @RUNS@ )
set levels = ( @RUN_LEVELS@ )
set vcs = ( @RUN_VCS@ )
foreach k @RUN_INDEXES@
  * operating point with EN high; the output is steady after 0.3 us
  alterparam amp_mv = $levels[$k]
  alterparam vc = $vcs[$k]
  reset
  save emfp emfn inp inn outp outn
  * 50 ps: 500 points a carrier cycle, as the chain's and the vga bench's measured runs; the
  * step was compared with 25 ps on the vga bench (design notes), not on this one
  tran 50p 0.6u
  let emf = v(emfp) - v(emfn)
  let vout = v(outp) - v(outn)
  let vpin = v(inp) - v(inn)
  set run = $runs[$k]
  set fname = {$run}.txt
  wrdata $fname emf vout vpin
end
.endc
.end
