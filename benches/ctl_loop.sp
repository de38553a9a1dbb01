* ctl_loop: loop gains of the filter's two feedback loops, each broken in turn with the other closed:
* the input hold loop (follower MF1, input device MD1 and its cascode MDC, returning to ISQ with CX
* as the dominant pole), broken at the follower's gate ISQF; and the replica diode loop (MR1 and its
* cascode MRC1, returning to IREF), broken at MR1's gate IREFG. Each with no squared current and
* above the largest squared current of any level at any corner.
.param amp_mv=0 isqx=0 l_hold=1e12 c_hold=1 l_diode=1e-9 c_diode=1e-18

* the squarer with the chain's bias and input network, and the filter with its ISQF and IREFG
* ports on their own nodes, so that either loop can be broken there; no carrier (amp_mv = 0)
.include control_bias.inc
xlpf vddc 0 isq iref if_l isqf irefg lpf
Vpif if if_l 0
xinv vddc 0 if ir vcm_c vcp vcn invsqrt

* the dc squared current into the filter input, on top of the squarer's zero-signal pedestal
Isq vddc isq DC {isqx}

* breaks: dc closes through each inductor, ac enters through each capacitor; the loop not under
* test gets 1 nH and 1 aF, a wire at these frequencies. 1e12 H is over 6e12 ohm at 1 Hz, 1e5 times
* the 10 to 30 Mohm at ISQ.
Lhold isq isqf {l_hold}
Chold isqf inject_hold {c_hold}
Vhold inject_hold 0 dc 0 ac 1
Ldiode iref irefg {l_diode}
Cdiode irefg inject_diode {c_diode}
Vdiode inject_diode 0 dc 0 ac 1

* MF1's gate load kept on ISQ: a copy of MF1 at MF1's current (a copy of MFB under it), its
* source loaded as g1 is (a copy of MD1's gate, drain at ac ground, and g1's 5 fF wire), so that
* the copy's gate follows as MF1's does
XMF1L vddc isq g1l 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
XMFBL g1l iref 0 0 sky130_fd_pr__nfet_01v8 W=3 L=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XMD1L vddc g1l 0 0 sky130_fd_pr__nfet_01v8 W=12 L=4 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
CW2L g1l 0 5f
* MR1's gate load kept on IREF: a copy of MR1 with its drain held at MR1's own (with the loop
* closed, in the hold test, it doubles the gate load of a loop that is not under test)
XMR1L sr1l iref 0 0 sky130_fd_pr__nfet_01v8 W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
Esr1l sr1l 0 xlpf.sr1 0 1

.control
set wr_singlescale
set wr_vecnames

* the smallest squared current (none) and one above the 250 mV level's at every corner
* (9.5 uA at tt, 10.5 uA at ss_cold, the largest)
foreach loop 1 2
  * loop 1: the hold loop at ISQF; loop 2: the replica diode loop at IREFG
  if $loop = 1
    alterparam l_hold = 1e12
    alterparam c_hold = 1
    alterparam l_diode = 1e-9
    alterparam c_diode = 1e-18
    set name = hold
  else
    alterparam l_hold = 1e-9
    alterparam c_hold = 1e-18
    alterparam l_diode = 1e12
    alterparam c_diode = 1
    set name = diode
  end
  foreach ua 0 12
    let amps = $ua * 1e-6
    alterparam isqx = $&amps
    reset
    * from 1 Hz: ISQ sees only cascodes and long devices, which put the dominant pole near 10 kHz
    ac dec 40 1 1e9
    if $loop = 1
      let loop_gain = -v(isq) / v(isqf)
    else
      let loop_gain = -v(iref) / v(irefg)
    end
    let loop_mag = mag(loop_gain)
    let loop_deg = 180 / pi * cph(loop_gain)
    set fname = ctl_loop_{$name}_{$ua}ua.txt
    wrdata $fname loop_mag loop_deg
  end
end
.endc
.end
