* siskin-cds channel top

* Analog path with its controls as ports, for benches that freeze the frame
.subckt channel_analog IN VREF VRST EN RST CLR PHIR PHIS OUTP OUTN VDD VSS
xbias EN ipre irst is2d iint VDD VSS bias
xpre IN PRE VREF RST ipre VDD VSS preamp
xrst PRE VRST IN RST irst VDD VSS reset_amp
xs2d PRE VREF INV is2d VDD VSS s2d
xint PRE INV VREF PHIR PHIS CLR OUTP OUTN iint VDD VSS integrator

* Wire loads between blocks
cwin IN VSS 10f
cwpre PRE VSS 15f
cwinv INV VSS 15f
cwoutp OUTP VSS 10f
cwoutn OUTN VSS 10f

* Control wire loads, from the sequencer across the channel
cwrst RST VSS 10f
cwclr CLR VSS 10f
cwphir PHIR VSS 10f
cwphis PHIS VSS 10f
.ends channel_analog

* Whole channel with its sequencer
.subckt channel IN VREF VRST EN CLK OUTP OUTN HOLD XFER VDD VSS
xseq CLK EN rst HOLD clr phir phis XFER VDD VSS sequencer
xana IN VREF VRST EN rst clr phir phis OUTP OUTN VDD VSS channel_analog
cwhold HOLD VSS 5f
.ends channel
