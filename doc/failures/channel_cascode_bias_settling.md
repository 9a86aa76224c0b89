# Channel: frames drifting after the preamp's noise change

Superseded. The sequencer now keeps the channel in reset for a wake-up count of 128 cycles after EN and presents no result before the second frame, and the benches start the clock 100 ns after EN (Design review, wake-up). The note is kept for its cause.

After the preamp's folding sinks got cascodes, two identical 25 ke- frames read 1.9 mV apart at tt, which showed up as a 0.25 % pedestal shift, 0.35 % over mismatch, and 0.88 % nonlinearity at ss_hot (signoff run, pedestal and linearity benches, schematic). A warm-up run printing the preamp's bias lines showed A1 waking about 1.2 us after EN, and then the cascode gates VSC and VCN, each on 5 pF of decoupling, still creeping by 20 to 30 mV until about 3 us (scratch transient of the pedestal deck, tt, schematic).

With the warm-up stretched from 1.5 us to 4 us the two frames agree to 0.005 % (same deck, tt, schematic). The benches now start the clock 4 us after EN, and the channel is specified to need that long after EN before its first valid frame. Bypass switches on VSC and VCN during reset, like the one on BP, would shorten it.
