* control fixture: the control path alone, the front part with the inverse-square-root cell on
* its output. The deck defines amp_mv (peak differential EMF, mV) and isqx (the dc part of the ac
* drive into the filter's squarer input).

.include control_front.inc
xinv vddc 0 if ir vcm_c vcp vcn invsqrt

* ac drive; its dc part sets the squared part of a level at the operating point
Iac vddc isq DC {isqx} AC 1
