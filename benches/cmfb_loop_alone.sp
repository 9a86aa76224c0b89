siskin-cds integrator common-mode loop gain, the integrator alone
* The drawn integrator is judged without the bias cell, which has no layout, so each copy takes
* its 10 uA of IBIAS from a bench source.

.subckt probe_bias ibias vdd vss
iref vdd ibias 10u
.ends

.include benches/cmfb_loop.inc
.end
