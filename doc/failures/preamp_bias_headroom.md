# Preamp: mirror in triode in the first cut

The first cut of A1 used pfet_01v8 for the PMOS bias diode, the top mirror and its cascodes. Its threshold is near 1 V, so the mirror gate D1 sat at 0.41 V, the cascode bias VCP at 0.16 V and the mirror devices ran in triode. The folding nodes split (0.16 V and 0.32 V) and IN settled 37 mV above VREF.

We moved every PMOS of the bias, tail, mirror and second-stage load to pfet_01v8_lvt and derived both cascode biases from replicas. VCN is an lvt diode at the cascode current density standing on a copy of the folding sink resistor, and VCP is an lvt diode below a 46 kOhm resistor from VDD, which leaves about 0.45 V across the mirror. IN now sits within 2 mV of VREF at every corner.

Seen in a scratch operating-point run of the preamp with Cf bridged by 1 TOhm, tt, schematic.
