* top-level routes around the drawn VGA core
* The core's own wiring is in its extraction; the routes that join it to the input network
* and to the slicer's coupling are not drawn yet, so they are estimated here: minimum met2
* over field oxide, about 0.1 fF/um with its fringe.

.subckt vga_routes VSS GP1 GN1 GP2 GN2 OUTP OUTN

* gates: vga_in's divider to the quad, about 20 um each
Cg1 GP1 VSS 2f
Cg2 GN1 VSS 2f
Cg3 GP2 VSS 2f
Cg4 GN2 VSS 2f

* drains: core outputs to slicer_ac, about 30 um each
Cop OUTP VSS 3f
Con OUTN VSS 3f

.ends vga_routes
