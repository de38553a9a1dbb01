* chain_range: the chain levelled at 25, 44, 79, 141 and 250 mV
.include ../spice/agc.spice

.param amp_mv=79 en0=1
* coarse run length, rounded to whole carrier cycles; longer only for runs outside the sign-off
* (make temperature)
.param coarse_us=7.5
.csparam tcoarse={floor(coarse_us*40+0.5)/40*1e-6}

Vamp amp 0 {amp_mv*1e-3}
.include chain.inc
.include probe_core.inc
xprobe vdd xdut.gp1 xdut.gn1 xdut.gp2 xdut.gn2 xdut.outp xdut.outn xdut.sp xdut.sn xdut.ibp xdut.pc core_probe

* every node, held in a fine run's operating point at the levelled state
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

* coarse run's end, and the four 0.5 us windows of its last 2 us
let t_x = tcoarse
set t_end = "$&t_x"
let t_x = tcoarse - 2u
set t_a = "$&t_x"
let t_x = tcoarse - 1.5u
set t_b = "$&t_x"
let t_x = tcoarse - 1u
set t_c = "$&t_x"
let t_x = tcoarse - 0.5u
set t_d = "$&t_x"
echo "chain_range: coarse run of each level: $t_end s"

* Levels run from the top down: the first starts from the operating point (Vc at its ceiling),
* where 250 mV's large squared current levels it in well under a microsecond, and each level
* after it starts from the levelled state of the one above. Rising from the ceiling at 25 mV is
* slow: the IF node and the held diode move on 55 nA (3.4 % wander at tt).
foreach level 250 141 79 44 25
  * coarse run: 7.5 us by default, over 7 filter time constants at the slowest corner. It
  * sets the levelled state, at reltol 1e-3 in half the time of 1e-4: at tt that moved the
  * levelled Vc by 0.1 %, the output by 0.09 % and no phase by over 0.001 deg (design notes).
  echo "chain_range: $level mV: coarse run"
  alterparam amp_mv = $level
  reset
  option reltol=1e-3
  save $levelled
  tran 1n $t_end

  * Vc over the last 2 us in four 0.5 us means: a levelled state holds still
  let vc_coarse = v(xdut.vcp) - v(xdut.vcn)
  meas tran vc_a avg vc_coarse from=$t_a to=$t_b
  meas tran vc_b avg vc_coarse from=$t_b to=$t_c
  meas tran vc_c avg vc_coarse from=$t_c to=$t_d
  meas tran vc_d avg vc_coarse from=$t_d to=$t_end
  set fname = wander_{$level}.txt
  echo $&vc_a $&vc_b $&vc_c $&vc_d > $fname
  echo "chain_range: $level mV: Vc $&vc_d V at the end of the coarse run"

  * the levelled state: every node at the coarse run's last point
  let k = 0
  foreach node $levelled
    let k = k + 1
    let x = v($node)[length(v($node)) - 1]
    alterparam lv$&k = $&x
  end

  * fine run from the levelled state, at 50 ps: 500 points a carrier cycle; 25 ps moved no
  * phase by over 0.001 deg nor the duty by 0.01 % at tt (design notes). 0.1 us lead-in, then
  * the 0.5 us that the post measures and checks for drift. Headroom is read at 25 and 250 mV
  * only, so only those runs save the probe devices' Vds and Vdsat.
  echo "chain_range: $level mV: fine run"
  reset
  * reset keeps an option set here: back to the sign-off's reltol ([spice] of signoff/agc.toml)
  option reltol=1e-4
  save emfp emfn xdut.outp xdut.outn car vdd#branch
  if $level = 25 | $level = 250
    save @m.xprobe.xmq1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe.xmq1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xprobe.xmq2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe.xmq2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xprobe.xmq3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe.xmq3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xprobe.xmq4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe.xmq4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xdut.xctl.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xctl.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xdut.xctl.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xctl.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xprobe.xma1.msky130_fd_pr__pfet_01v8[vds] @m.xprobe.xma1.msky130_fd_pr__pfet_01v8[vdsat]
    save @m.xprobe.xma2.msky130_fd_pr__pfet_01v8[vds] @m.xprobe.xma2.msky130_fd_pr__pfet_01v8[vdsat]
    save @m.xprobe.xmb1.msky130_fd_pr__pfet_01v8[vds] @m.xprobe.xmb1.msky130_fd_pr__pfet_01v8[vdsat]
    save @m.xprobe.xmb2.msky130_fd_pr__pfet_01v8[vds] @m.xprobe.xmb2.msky130_fd_pr__pfet_01v8[vdsat]
  end
  tran 50p 0.6u
  let emf = v(emfp) - v(emfn)
  let vout = v(xdut.outp) - v(xdut.outn)
  let idd = vdd#branch
  set fname = range_{$level}.txt
  if $level = 25 | $level = 250
    let vds_mq1 = @m.xprobe.xmq1.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat_mq1 = @m.xprobe.xmq1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vds_mq2 = @m.xprobe.xmq2.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat_mq2 = @m.xprobe.xmq2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vds_mq3 = @m.xprobe.xmq3.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat_mq3 = @m.xprobe.xmq3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vds_mq4 = @m.xprobe.xmq4.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat_mq4 = @m.xprobe.xmq4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vds_mc1 = @m.xdut.xctl.xmc1.msky130_fd_pr__nfet_01v8[vds]
    let vdsat_mc1 = @m.xdut.xctl.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
    let vds_mc2 = @m.xdut.xctl.xmc2.msky130_fd_pr__nfet_01v8[vds]
    let vdsat_mc2 = @m.xdut.xctl.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
    * absorbers: source-drain against the saturation voltage
    let vds_ma1 = abs(@m.xprobe.xma1.msky130_fd_pr__pfet_01v8[vds])
    let vdsat_ma1 = abs(@m.xprobe.xma1.msky130_fd_pr__pfet_01v8[vdsat])
    let vds_ma2 = abs(@m.xprobe.xma2.msky130_fd_pr__pfet_01v8[vds])
    let vdsat_ma2 = abs(@m.xprobe.xma2.msky130_fd_pr__pfet_01v8[vdsat])
    let vds_mb1 = abs(@m.xprobe.xmb1.msky130_fd_pr__pfet_01v8[vds])
    let vdsat_mb1 = abs(@m.xprobe.xmb1.msky130_fd_pr__pfet_01v8[vdsat])
    let vds_mb2 = abs(@m.xprobe.xmb2.msky130_fd_pr__pfet_01v8[vds])
    let vdsat_mb2 = abs(@m.xprobe.xmb2.msky130_fd_pr__pfet_01v8[vdsat])
    wrdata $fname emf vout car idd vds_mq1 vdsat_mq1 vds_mq2 vdsat_mq2 vds_mq3 vdsat_mq3 vds_mq4 vdsat_mq4 vds_mc1 vdsat_mc1 vds_mc2 vdsat_mc2 vds_ma1 vdsat_ma1 vds_ma2 vdsat_ma2 vds_mb1 vdsat_mb1 vds_mb2 vdsat_mb2
  else
    wrdata $fname emf vout car idd
  end
  echo "chain_range: $level mV: done"
end
.endc
.end
