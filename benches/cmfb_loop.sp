siskin-cds integrator common-mode loop gain in the integrate, clear and hold states
* Each copy of the integrator takes IBIAS from its own bias cell, whose other outputs feed
* diodes like the blocks that they bias.

.subckt probe_bias ibias vdd vss
xbias vdd ipre irst is2d ibias vdd vss bias
xdpre ipre ipre vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrst irst irst vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2d is2d is2d vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.include benches/cmfb_loop.inc
.end
