# Preamp: mirror and cascodes squeezed when RST rises with charge held

## Cr joined PRE at the last reset level

When RST rose with 50 ke- still on Cf, the mirror devices MP1 and MP2 fell to 87 to 94 mV between vds and vdsat at ss_cold and 72 to 93 mV at ff_cold, and MP3 to -36 mV at ss_hot. Cr's switched plate had kept the level of the last reset (0.45 V) while PRE held the signal (0.59 to 0.63 V), so closing MSR shared the signal charge between Cf and Cr at once. PRE had to fall by about 130 mV within a few nanoseconds, IN jumped by up to 30 mV, and the input pair steered its current into the mirror for a few nanoseconds (D1 fell by 60 to 90 mV).

Cr now hangs on PRE with its top plate as the free plate, and MSR joins that plate to IN in reset. Between resets the long device MTR (0.42/4, about 50 kOhm) holds the free plate near VREF, so that Cr follows PRE and already holds the charge for PRE's level when it joins IN. The join now moves IN by under 1 mV and PRE by about 10 mV at ss_hot. The dummy MDR moved to IN with it and is half of MSR. The extra Miller capacitor CC2 is still switched at PRE. In a scratch run at ss_hot, holding its free plate at X's level with an ideal source made the dips 5 to 11 mV smaller, which did not seem worth a replica of X and its current. MSR and MTR also see no more than a few millivolts between drain and source while they are off, where MSR used to see the whole signal.

## Mirror cascode with 43 mV at ss_hot

With the high-R passives at 85 C, MP3 kept only 43 mV at idle. The cascode bias puts the drop of RB2 across MP1, which grows with temperature and with R, while the room for MP1 and MP3 together (MP1's threshold less MP3's vdsat) shrinks with temperature. MP3 and MP4 went to 180/0.35 (vdsat 0.14 to 0.10 V at ss_hot), MB6 to 20/0.35 to keep MP3's density, and RB2 from 44 to 39 um. At idle MP1 now keeps 132 mV at ss_cold and 168 mV at ss_hot, and MP3 122 mV at ss_hot.

## Still open

From about 10 ns after RST rises, A2 pulls PRE back to VRST at up to 28 mV/ns at ss_hot and 40 mV/ns at ff_cold, and A1 has to drive CC2 (1.15 pF) from X to follow it. The pair then steers 30 to 45 uA into the mirror, D1 falls by up to 60 mV, and MP1 keeps 94 mV at ss_cold and 70 mV at ff_cold, MP2 91 and 93 mV, and MP3 89 mV at ss_hot. At ff_cold CC2's own join still moves PRE by 45 mV and IN by 13 mV, but the mirror's low point comes with A2's slew. The drop of RB2 cannot give MP1 more room at cold and MP3 more at hot at once, so a cascode bias that follows the mirror's threshold, or a slower reset slew, is still needed.

| Device | ss_cold idle | ss_cold reset | ss_hot idle | ss_hot reset | ff_cold idle | ff_cold reset |
|---|---|---|---|---|---|---|
| MP1 | 132 | 94 | 168 | 126 | 132 | 70 |
| MP2 | 133 | 91 | 183 | 134 | 162 | 93 |
| MP3 | 466 | 429 | 122 | 89 | 264 | 212 |
| MC2 | 368 | 362 | 161 | 141 | 289 | 281 |
| MS1 | 130 | 119 | 168 | 156 | 168 | 152 |
| MS2 | 130 | 114 | 165 | 150 | 160 | 139 |
| MNF | 411 | 262 | 298 | 145 | 431 | 220 |

Margins in mV between vds and vdsat. Idle is PRE holding 50 ke- just before RST rises, and reset is the smallest from RST rising to 25 ns after it falls. Every other device of A1 keeps at least 141 mV. From a scratch copy of benches/oppoint.sp that saves vds and vdsat of A1's devices through the reset that follows a 50 ke- frame, schematic. Before these changes the same run gave MP1 and MP2 94 and 87 mV at ss_cold, MP3 43 mV idle and -36 mV in reset at ss_hot, and MP1 72 mV at ff_cold.
