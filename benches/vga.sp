* vga: gain against Vc, HD3 at the levelled output, AM-PM and headroom
.param amp_mv=25 vc=0.38 en0=1

* EMF amplitude and the control voltage
Vamp amp 0 {amp_mv*1e-3}
Vvc vcx 0 {vc}
.include block.inc
.include probe_core.inc
xprobe vdd gp1 gn1 gp2 gn2 outp outn sp sn ibp pc core_probe

* 1 V differential EMF for .ac: a Norton current into the 200 ohm source
Iemf inn inp dc 0 ac 5m

.control
set wr_singlescale
set wr_vecnames
set vc_top = 0.38

* gain from the EMF at 40 MHz against Vc
set vlist = ( )
set glist = ( )
set plist = ( )
foreach v 0.02 0.038 0.06 0.1202 0.2 0.28 0.38 0.45
  alterparam vc = $v
  reset
  ac lin 1 40e6 40e6
  let g = abs(v(outp) - v(outn))
  let phs = 180 / pi * cph(v(outp) - v(outn))
  set vlist = ( $vlist $v )
  set glist = ( $glist "$&g" )
  set plist = ( $plist "($&phs)" )
end
setplot new
compose ac_vc values $vlist
compose ac_gain values $glist
compose ac_phase values $plist
settype notype ac_vc
setscale ac_vc
wrdata vga_ac.txt ac_gain ac_phase
let n = length(ac_vc)

* Vc for 200 mV out at each level, from the gain curve
set vsel = 0
foreach level 25 79 250
  let target = 200 / $level
  let idx = 1
  while idx < n - 1 and ac_gain[idx] < target
    let idx = idx + 1
  end
  let frac = (target - ac_gain[idx - 1]) / (ac_gain[idx] - ac_gain[idx - 1])
  let vsel = ac_vc[idx - 1] + frac * (ac_vc[idx] - ac_vc[idx - 1])
  set vsel = ( $vsel "$&vsel" )
end
set vc_25 = $vsel[2]
set vc_79 = $vsel[3]
set vc_250 = $vsel[4]
let vc_bottom = $vc_top / 10
set vc_bottom = "$&vc_bottom"
echo "Vc for 200 mV out: $vc_25 V at 25 mV, $vc_79 V at 79 mV, $vc_250 V at 250 mV"

* levelled runs: HD3 and headroom; then the gain-range ends for AM-PM
set runs = ( hd3_25 hd3_79 hd3_250 ampm_25 ampm_250 )
set levels = ( 25 79 250 25 250 )
set vcruns = ( $vc_25 $vc_79 $vc_250 $vc_top $vc_bottom )
foreach k 1 2 3 4 5
  set run = $runs[$k]
  set level = $levels[$k]
  set vcrun = $vcruns[$k]
  alterparam amp_mv = $level
  alterparam vc = $vcrun
  reset
  save emfp emfn outp outn
  * headroom is read in the levelled runs at 25 and 250 mV only (k = 1, 3): only they save the devices
  if $k = 1 | $k = 3
    save @m.xprobe.xmq1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe.xmq1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xprobe.xmq2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe.xmq2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xprobe.xmq3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe.xmq3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xprobe.xmq4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe.xmq4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xctl.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xctl.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xctl.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xctl.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xprobe.xma1.msky130_fd_pr__pfet_01v8[vds] @m.xprobe.xma1.msky130_fd_pr__pfet_01v8[vdsat]
    save @m.xprobe.xma2.msky130_fd_pr__pfet_01v8[vds] @m.xprobe.xma2.msky130_fd_pr__pfet_01v8[vdsat]
    save @m.xprobe.xmb1.msky130_fd_pr__pfet_01v8[vds] @m.xprobe.xmb1.msky130_fd_pr__pfet_01v8[vdsat]
    save @m.xprobe.xmb2.msky130_fd_pr__pfet_01v8[vds] @m.xprobe.xmb2.msky130_fd_pr__pfet_01v8[vdsat]
    save @m.xctl.xmrt.msky130_fd_pr__nfet_01v8[vds] @m.xctl.xmrt.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xctl.xmr1.msky130_fd_pr__nfet_01v8[vds] @m.xctl.xmr1.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xctl.xmr2.msky130_fd_pr__nfet_01v8[vds] @m.xctl.xmr2.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xctl.xmpg1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xctl.xmpg1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    save @m.xctl.xmpg2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xctl.xmpg2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    save @m.xctl.xmps1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xctl.xmps1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    save @m.xctl.xmps2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xctl.xmps2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  end
  * 50 ps: 500 points a carrier cycle; 25 ps moved no phase by over 0.001 deg nor HD3 by
  * 0.1 % of itself at tt (design notes)
  tran 50p 0.9u
  let emf = v(emfp) - v(emfn)
  let vout = v(outp) - v(outn)
  set fname = vga_{$run}.txt
  if $k = 1 | $k = 3
    let vds_mq1 = @m.xprobe.xmq1.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat_mq1 = @m.xprobe.xmq1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vds_mq2 = @m.xprobe.xmq2.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat_mq2 = @m.xprobe.xmq2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vds_mq3 = @m.xprobe.xmq3.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat_mq3 = @m.xprobe.xmq3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vds_mq4 = @m.xprobe.xmq4.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat_mq4 = @m.xprobe.xmq4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vds_mc1 = @m.xctl.xmc1.msky130_fd_pr__nfet_01v8[vds]
    let vdsat_mc1 = @m.xctl.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
    let vds_mc2 = @m.xctl.xmc2.msky130_fd_pr__nfet_01v8[vds]
    let vdsat_mc2 = @m.xctl.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
    let vds_mrt = @m.xctl.xmrt.msky130_fd_pr__nfet_01v8[vds]
    let vdsat_mrt = @m.xctl.xmrt.msky130_fd_pr__nfet_01v8[vdsat]
    let vds_mr1 = @m.xctl.xmr1.msky130_fd_pr__nfet_01v8[vds]
    let vdsat_mr1 = @m.xctl.xmr1.msky130_fd_pr__nfet_01v8[vdsat]
    let vds_mr2 = @m.xctl.xmr2.msky130_fd_pr__nfet_01v8[vds]
    let vdsat_mr2 = @m.xctl.xmr2.msky130_fd_pr__nfet_01v8[vdsat]
    * PMOS: source-drain against its saturation voltage
    let vds_ma1 = abs(@m.xprobe.xma1.msky130_fd_pr__pfet_01v8[vds])
    let vdsat_ma1 = abs(@m.xprobe.xma1.msky130_fd_pr__pfet_01v8[vdsat])
    let vds_ma2 = abs(@m.xprobe.xma2.msky130_fd_pr__pfet_01v8[vds])
    let vdsat_ma2 = abs(@m.xprobe.xma2.msky130_fd_pr__pfet_01v8[vdsat])
    let vds_mb1 = abs(@m.xprobe.xmb1.msky130_fd_pr__pfet_01v8[vds])
    let vdsat_mb1 = abs(@m.xprobe.xmb1.msky130_fd_pr__pfet_01v8[vdsat])
    let vds_mb2 = abs(@m.xprobe.xmb2.msky130_fd_pr__pfet_01v8[vds])
    let vdsat_mb2 = abs(@m.xprobe.xmb2.msky130_fd_pr__pfet_01v8[vdsat])
    let vds_mpg1 = abs(@m.xctl.xmpg1.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat_mpg1 = abs(@m.xctl.xmpg1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let vds_mpg2 = abs(@m.xctl.xmpg2.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat_mpg2 = abs(@m.xctl.xmpg2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let vds_mps1 = abs(@m.xctl.xmps1.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat_mps1 = abs(@m.xctl.xmps1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let vds_mps2 = abs(@m.xctl.xmps2.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat_mps2 = abs(@m.xctl.xmps2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    wrdata $fname emf vout vds_mq1 vdsat_mq1 vds_mq2 vdsat_mq2 vds_mq3 vdsat_mq3 vds_mq4 vdsat_mq4 vds_mc1 vdsat_mc1 vds_mc2 vdsat_mc2 vds_mrt vdsat_mrt vds_mr1 vdsat_mr1 vds_mr2 vdsat_mr2 vds_ma1 vdsat_ma1 vds_ma2 vdsat_ma2 vds_mb1 vdsat_mb1 vds_mb2 vdsat_mb2 vds_mpg1 vdsat_mpg1 vds_mpg2 vdsat_mpg2 vds_mps1 vdsat_mps1 vds_mps2 vdsat_mps2
  else
    wrdata $fname emf vout
  end
  echo "vga run $run: $level mV at Vc $vcrun V"
end
.endc
.end
