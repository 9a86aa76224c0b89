# Channel: wrong results after EN rises with the clock running

The benches used to start the clock 4 us after EN, so nothing showed what the channel does when EN rises while the clock runs. With the first sequencer, frames started two clock edges after EN and HOLD presented a result in the very first frame, while A1's bias filter and cascode bias lines still needed about 3 us. The channel also drew 262 uA with EN low, almost all of it in the integrator, whose output common-mode divider and the bias legs hung from it kept conducting without IBIAS (wakeup bench, tt, schematic).

The sequencer now keeps RST and CLR high for a wake-up count of 128 cycles (3.2 us) after EN, so the preamp sits in reset with its bias filter bypassed, and it keeps HOLD low until the second frame, the first to carry a full result. The integrator's revised bias draws no current of its own without IBIAS, which brought the disabled current to about 22 uA with the clock running (wakeup bench, ss_cold, schematic).

At ss_cold the first held frame was still 0.66 % of full scale away from the settled frames (wakeup bench, schematic). The bypass of A1's 400 kOhm bias filter was a pfet alone, which barely conducts near 0.75 V at 1.62 V and -40 C, so BP took 2.7 us to settle and VCN 4 us. An nfet half in parallel, driven by RSTI, brought BP to 1.4 us and VCN to 2.6 us, and the first-frame error to 0.31 % in a scratch run with the preamp of that moment (wakeup deck, ss_cold, schematic). On the committed design the first held frame is 0.071 % of full scale from the settled ones at tt and 0.012 % at ss_cold, and the channel draws 17.9 and 14.8 uA with EN low and the clock running (wakeup bench, extracted integrator). The benches now start the clock 100 ns after EN and read from frame 1.

A shorter wake-up count of 32 cycles (0.8 us) was tried to shorten every channel transient, with the wakeup bench on the schematic at tt and ss_cold. The first held frame was then 131 % and 192 % of full scale away from the settled ones, because A1 was not yet working: VCN and VSC each charge their 5 pF from a replica leg of about 1.7 uA, and took about 1.6 us to come within 1 % at tt. With four times the replica current and a quarter of the replica resistance, the first frame was still 2.3 % off and the second 0.11 % off at tt, so other nodes follow within a few frames. The count stays at 128 cycles, and the preamp's replica legs are unchanged.

A wake-up trace of the bias lines on the present design shows what sets the count (scratch copy of the frame deck with EN rising at 145 ns, tt, extracted integrator). The bias cell starts about 150 ns after EN, BP comes within 2 mV of its final value at about 1.1 us, and VCN, on its 5 pF behind the degenerated replica (about 52 kOhm, so a time constant near 0.3 us), only at about 2.3 us; A1 regulates PRE from about 1.25 us. With 1 pF on VCN and on VSC instead, VCN and VSC settle by about 1.2 us and PRE regulates from 1.0 us (same deck), but the noise estimate at ss_hot rises from 119.4 to 122.1 e-, and to 121.3 e- with only VCN's capacitor reduced (noise bench, schematic preamp, extracted integrator). The cascode gates' own noise counts through the folding nodes, and the noise row has no margin for it, so both capacitors stay at 5 pF and the count at 128 cycles.
