* control fixture, front part: the squarer and the filter, whose output is the node if. The
* deck defines amp_mv (peak differential EMF, mV).

.include control_bias.inc
xlpf vddc 0 isq iref if_l isq iref lpf
Vpif if if_l 0
