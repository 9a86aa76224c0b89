# Preamp: folding sinks and mirror closer than 100 mV to triode

With the bias cell feeding A1, the operating point at PRE = 0.45 V and RST low left the folding-sink cascodes MS1 and MS2 5 to 44 mV between vds and vdsat, and the mirror devices MP1 and MP2 were in triode by 27 to 122 mV at every corner (vdsat as the BSIM4 model reports it). Three things caused it. The sink resistors took about 0.29 to 0.43 V, so the folding nodes had little room above them. The 10/0.5 mirror devices needed 0.3 to 0.46 V of vdsat at 80 to 110 uA. And the cascode bias VCP left only the drop of RB2 across them.

We lowered the sink resistance (26 units instead of 17, with a 2-unit replica for VSC instead of 3), so the sinks keep 0.2 to 0.3 V and MS1 gets the drop of two replica units. The mirror went to 30/0.5 and its cascodes to 90/0.35, because the sum of the two margins is bounded by the mirror's threshold minus the cascode's vdsat, which is 0.41 V at ss_hot. The VCP replica MB6 now runs at the density of MP3 and RB2 went from 50 to 44 um, which splits that sum evenly. MN2 went to 24/0.8 so that X sits near 0.8 V, clear of the cascode MC2 at ss_hot, and the second stage got about 190 uA at tt (from 150) to keep its pole where it was. Over PRE from 0.45 to 0.63 V every signal-path device of A1 now keeps at least 105 mV at all four corners, and 113 mV through the fall of RST.

The edge where RST rises with 50 ke- still on Cf is not mended here (superseded by preamp_rst_rise_headroom.md, which moves the Cr switch to IN). Cr and CC2 join PRE at the level of the last reset, the step couples about 40 mV into IN, and for a few nanoseconds the pair steers up to 100 uA between the mirror branches. MP1 and MP2 then keep only 51 to 71 mV, MP3 63 mV at ss_hot and MS1 98 mV at ss_cold. A weaker RSTI driver gained under 10 mV. Switching Cr and CC2 on the side away from PRE, with their free plates following PRE while RST is low, would remove the step.

Seen in scratch operating-point and transient decks of the channel's analog path with the bias cell, 1 pF detector, all four corners, schematic.
