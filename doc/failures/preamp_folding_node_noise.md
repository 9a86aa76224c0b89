# Preamp: signal current lost in the folding sinks

The channel's noise estimate was 125 e- at ss_hot. Raising the tail from 540 uA to 800 uA brought it only to 119.5 e-, although the pair's gm rose from 3.3 mS to 4.5 mS. The mirror and the cascodes still gave about 42 and 45 e- together.

The cause was the impedance at the folding nodes. The resistor sinks (about 1.2 kOhm) in parallel with the pair's own output resistance (2.3 kOhm at L = 0.35 um) came to about 0.85 kOhm, close to 1/gm of a cascode at 60 uA. About half of the pair's signal current therefore went into the sink instead of the cascode. Noise injected at X (mirror) or in the cascode itself is cancelled by the loop only through that reduced transconductance, so it was referred to the input two to four times larger than gm1 alone would suggest.

The resistor sinks now sit under nfet_01v8_lvt cascodes (MS1, MS2) whose gate VSC comes from a replica at the same current density on 3 resistor units. The resistors keep 0.41 V across them at tt, and the cascodes keep the folding nodes at high impedance. With the tail at 820 uA the channel reads 108 e- at ss_hot. The pair's output resistance now limits the folding-node impedance, so the cascodes still give about 18 e-.

Two other changes made things worse. A longer pair (L = 0.45 or 0.5 um) or a wider one (560 to 600 um) raised the estimate by 6 to 10 e-, because the added gate capacitance costs more than the higher gm and output resistance gain. More cascode current without wider mirror devices put the mirror in triode and made the bias lines audible.

Seen in scratch .noise runs of the channel with per-device weighting, ss_hot.

## Reset-state phase margin after the change

The higher effective transconductance raised the loop gain by 2.8 dB at every frequency, and with RST high the phase margin at cdet 0.5p fell to 44.6 degrees at ss_hot (fc near 170 MHz). Making CC2 larger alone hardly helped, because at the crossover its 5 kOhm nulling resistor dominates the branch. CC1 went from 1.3 to 1.6 pF, CC2 from 0.2 to 0.75 pF and RZ from 5 to 2.6 kOhm. The margin is now at least 58.6 degrees over corners and detector capacitances, and the Cf-only crossover at 1 pF stays at 16 MHz or more.

Seen in scratch copies of the preamp_loop deck, ss_hot, cdet 0.5p, schematic.
