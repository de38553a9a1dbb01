* chain fixture: the source fixture around the whole IP
.include source.inc

xdut vdd 0 inp inn ibias en car agc
