* pedestal_shares: each matched device's pull on the zero-signal IF error
* Each device's threshold moves by 1 mV in turn (a resistor's body by 1 %) at the pedestal
* bench's operating point; sweeps/shares.py scales each change by the kit's mismatch sigma.
.param amp_mv=0

.include control_front.inc

* the levelled IF voltage, as in the pedestal bench
xinv vddc 0 ifh ir vcm_c vcp vcn invsqrt
Iifh ifh 0 55n
Ehold if 0 ifh 0 1

.control
op
let base = vpif#branch
set base_a = "$&base"
echo "base $base_a" > shares.txt

* matched transistors of squarer and filter: threshold up 1 mV
foreach device m.xsq.xm1.msky130_fd_pr__pfet_01v8 m.xsq.xm2.msky130_fd_pr__pfet_01v8 m.xsq.xm3.msky130_fd_pr__pfet_01v8 m.xsq.xm4.msky130_fd_pr__pfet_01v8 m.xsq.xmc1.msky130_fd_pr__pfet_01v8 m.xsq.xmc2.msky130_fd_pr__pfet_01v8 m.xlpf.xmr1.msky130_fd_pr__nfet_01v8 m.xlpf.xmr2.msky130_fd_pr__nfet_01v8 m.xlpf.xmrc1.msky130_fd_pr__nfet_01v8 m.xlpf.xmrc2.msky130_fd_pr__nfet_01v8 m.xlpf.xmd1.msky130_fd_pr__nfet_01v8 m.xlpf.xmm1.msky130_fd_pr__nfet_01v8 m.xlpf.xmdc.msky130_fd_pr__nfet_01v8_lvt m.xlpf.xmmc.msky130_fd_pr__nfet_01v8_lvt m.xlpf.xmpa.msky130_fd_pr__pfet_01v8_lvt m.xlpf.xmpb1.msky130_fd_pr__pfet_01v8_lvt m.xlpf.xmpb2.msky130_fd_pr__pfet_01v8_lvt
  let before = @$device[delvto]
  set before_v = "$&before"
  let after = before + 1e-3
  alter $device delvto = $&after
  op
  let change = vpif#branch - $base_a
  echo "$device vth $&change" >> shares.txt
  alter $device delvto = $before_v
end

* matched resistors: body up 1 %
foreach device r.xsq.xrs1.rbody r.xsq.xrs2.rbody
  let before = @$device[resistance]
  set before_v = "$&before"
  let after = before * 1.01
  alter $device resistance = $&after
  op
  let change = vpif#branch - $base_a
  echo "$device r $&change" >> shares.txt
  alter $device resistance = $before_v
end
.endc
.end
