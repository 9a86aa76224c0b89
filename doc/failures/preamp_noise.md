# Preamp: folding sinks and bias lines dominated the noise

The first .noise run of A1 alone gave an ENC estimate of 334 e- at tt. Two causes stood out.

The nfet folding sinks (320 uA, L = 2 um) contributed 90 and 70 e-. The kit's nfet_01v8 model gives a thermal noise factor near 2.1, three times that of the lvt input pair, so an nfet sink is louder than the input device it serves. The sinks are now res_high_po, 9 units in parallel from each folding node to VSS, with 4 units in series as the replica that sets the folding nodes near 0.55 V. Their current is a resistor ratio times 10 uA.

The bias chain added 240 e- through the tail. Tail current noise moves TAIL, and the gate-source capacitance of the input device couples that into IN, where the charge amplifier integrates it like signal. BP is now filtered by 400 kOhm and 5 pF, VCN and the other bias lines are decoupled, and the pair's n-well is on VDD, which also raises its drain-source voltage.

With 85 uA and wider cascodes the estimate is 95 e- at tt and 115 e- at ss_hot for A1 alone (detector resistor excluded). The input pair is 72 e- of that at tt, and the mirror, cascodes and sink resistors together are about 63 e-.

Seen in scratch .noise runs of A1 with a 1 pF detector, weighted by the dual-slope windows, tt and ss_hot, schematic.
