* model fit: slicer alone, DC-coupled through 1 kohm per side as the slicer bench
.include @HEADER@
.include @NETLIST@
.options reltol=1e-4

* supplies, enable high
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ven en 0 {vdd}

* slicer around its own VCMS, into the 50 fF gate load, as the slicer bench drives it
.include @BENCHES@/slicer_alone.inc
Vsweep sweep 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transfer curve: swing and offset
dc Vsweep -10m 10m 20u
let vin = v(sweep)
let vout = v(out2)
wrdata slicer_dc.txt vin vout

* gain at the crossing: the same sweep, finer, 0.2 mV either side
let middle = (vecmax(vout) + vecmin(vout)) / 2
meas dc crossing when v(out2)=$&middle
let low = crossing - 0.2m
let high = crossing + 0.2m
dc Vsweep $&low $&high 0.5u
let vin = v(sweep)
let vout = v(out2)
wrdata slicer_fine.txt vin vout
.endc
.end
