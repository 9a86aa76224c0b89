# Preamp: mirror and cascodes squeezed when RST rises with charge held

## Cr joined PRE at the last reset level

When RST rose with 50 ke- still on Cf, the mirror devices MP1 and MP2 fell to 87 to 94 mV between vds and vdsat at ss_cold and 72 to 93 mV at ff_cold, and MP3 to -36 mV at ss_hot. Cr's switched plate had kept the level of the last reset (0.45 V) while PRE held the signal (0.59 to 0.63 V), so closing MSR shared the signal charge between Cf and Cr at once. PRE had to fall by about 130 mV within a few nanoseconds, IN jumped by up to 30 mV, and the input pair steered its current into the mirror for a few nanoseconds (D1 fell by 60 to 90 mV).

Cr now hangs on PRE with its top plate as the free plate, and MSR joins that plate to IN in reset. Between resets the long device MTR (0.42/4, about 50 kOhm) holds the free plate near VREF, so that Cr follows PRE and already holds the charge for PRE's level when it joins IN. The join now moves IN by under 1 mV and PRE by about 10 mV at ss_hot. The dummy MDR moved to IN with it and is half of MSR. The extra Miller capacitor CC2 is still switched at PRE. In a scratch run at ss_hot, holding its free plate at X's level with an ideal source made the dips 5 to 11 mV smaller, which did not seem worth a replica of X and its current. MSR and MTR also see no more than a few millivolts between drain and source while they are off, where MSR used to see the whole signal.

## Mirror cascode with 43 mV at ss_hot

With the high-R passives at 85 C, MP3 kept only 43 mV at idle. The cascode bias puts the drop of RB2 across MP1, which grows with temperature and with R, while the room for MP1 and MP3 together (MP1's threshold less MP3's vdsat) shrinks with temperature. MP3 and MP4 went to 180/0.35 (vdsat 0.14 to 0.10 V at ss_hot), MB6 to 20/0.35 to keep MP3's density, and RB2 from 44 to 39 um. At idle MP1 now keeps 132 mV at ss_cold and 168 mV at ss_hot, and MP3 122 mV at ss_hot.

## Reset amplifier start-up drove PRE

What pulled PRE back at the RST rise was not the reset loop's small-signal response but the way A2 starts. Outside reset MKA and MKB hold DA and DB at ground and MKC holds G3 at VDD, so when RST rises the sink MNO conducts as soon as DA has charged, and the source MPO only once MNC has pulled G3 down by a threshold. For 3 to 10 ns one of the two runs alone, at the copy of its side's current, which is up to twice a tail. At ss_hot the sink came first with about 10 uA for 2 to 3 ns, PRE rose by 40 mV 12 ns after RST rose and MP3 fell to 83 mV. At ff_cold the source came first with 28 to 30 uA, PRE fell at up to 47 mV/ns, undershot VRST and MP1 fell to 71 mV. At ss_cold the source overshot to 17 uA while the sink carried 5 uA, and PRE fell at 17 mV/ns from 17 ns after RST rose.

The tails of A2 (MTA, MTB) went from 20 to 10 uA each (4/1, now a copy of MB2). This bounds the current that either half of the output can deliver while the other is still off. The sink-first kick at ss_hot is gone, the tail MTA of A2 itself now keeps 106 mV at ss_cold instead of 57 mV, and A2 draws less. The reset loop crosses over lower (17.8 MHz instead of 22.7 MHz at ss_hot and cdet 1 pF, scratch copy of benches/reset_loop.sp) and its worst phase margin rose from 49.2 to 52.6 degrees (reset_loop bench, ff_cold, cdet 1.5 pF, schematic). The slower loop uses more of the injection row, 0.026 % at ss_hot, 0.0093 % at ss_cold and 0.0025 % at ff_cold (inject bench, schematic). A2's mean current over a 400 ns frame fell from 15.6 to 9.0 uA at tt (scratch transient below). The step of PRE when RST falls (44 ns after against just before) changed from -2.2 to +2.6 mV at tt, -4.5 to -0.9 mV at ss_cold, -3.6 to +0.1 mV at ss_hot and +0.4 to +5.7 mV at ff_cold (scratch transient). The frame, linearity and pedestal benches have not been run with the new tails.

| Device | ss_cold idle | ss_cold reset | ss_hot idle | ss_hot reset | ff_cold idle | ff_cold reset |
|---|---|---|---|---|---|---|
| MP1 | 133 | 95 (95) | 168 | 138 (128) | 132 | 78 (71) |
| MP2 | 133 | 92 (93) | 183 | 149 (136) | 162 | 103 (95) |
| MP3 | 466 | 433 (433) | 122 | 101 (83) | 264 | 211 (212) |
| MC2 | 368 | 364 (364) | 160 | 154 (137) | 289 | 281 (281) |
| MS1 | 130 | 119 (119) | 168 | 159 (156) | 168 | 154 (152) |
| MS2 | 130 | 114 (114) | 165 | 150 (150) | 160 | 139 (139) |
| MNF | 413 | 266 (261) | 299 | 152 (145) | 433 | 209 (222) |

Margins in mV between vds and vdsat, with 10 uA tails and, in parentheses, with 20 uA tails. Idle is PRE holding 50 ke- just before RST rises, and reset is the smallest from RST rising to 25 ns after it falls. Every other device of A1 keeps at least 141 mV. From a scratch transient at ss_cold, ss_hot and ff_cold built from benches/oppoint.sp with the sequencer replaced by an RST source (RST rises 150 ns after a 50 ke- packet, stays high for 75 ns, and the detector returns 25 ns after it rises), the integrator parked as in benches/reset_loop.sp, schematic. It saves vds and vdsat of A1 and A2. With 20 uA tails it reproduces the earlier figures (MP1 94 and MP2 91 mV at ss_cold, MP3 89 mV at ss_hot, MP1 70 mV at ff_cold) within 6 mV.

## Still open

MP1 and MP2 keep only 95 and 92 mV at ss_cold, and MP1 78 mV at ff_cold. At these corners the source of A2 still runs alone at its full copy (8 to 10 uA at ss_cold, 17 to 18 uA at ff_cold) until DA has charged, because A2's side that senses PRE carries almost no current while PRE is well above VRST. At ss_cold even 12 to 16 mV/ns costs A1's mirror 40 mV. Tails of 5 uA with RD cut to 2 um gave 105 and 107 mV at ss_cold and 97 mV at ff_cold, but the reset loop at ss_hot fell to 16 MHz and the injection residual in the scratch transient rose to 0.095 % (0.028 % with 10 uA tails, 0.010 % with 20 uA), too close to the 0.1 % row. Halving the output mirrors instead gave 0.115 %. Whatever the amplifier, the cold corners need roughly 30 mV more room for MP1, which MP3 has there (433 mV at ss_cold, 211 mV at ff_cold) but not at ss_hot (101 mV). The cascode bias has to give MP1 more at cold than at hot. RB2's drop does the reverse. With RB2 shorted and MB6 shrunk to 1/0.55, MP1 kept 153, 174 and 154 mV idle at ss_cold, ss_hot and ff_cold, no better. A regular-Vt MB6 with RB2 shorted gave 297, 181 and 355 mV, but left MP3 only 20 mV at ff_cold. A bias that takes a fraction of that threshold difference is the next thing to try.

A2 itself needs 8 to 11 ns from the RST rise before its output conducts with 20 uA tails, and 10 to 18 ns with 10 uA tails, because BPA starts from VDD and DA, DB and G3 from their clamps. The oppoint bench's first snapshot, 2 ns after RST rises, finds all of A2 still off, so the switch MKA (its vds is DA) and the diodes MNA, MNB and MPC show about -40 mV there. The restore is still complete well before RST falls, and the injection row, which adds 200 ke- 25 ns into reset, is met at ss_cold, ss_hot and ff_cold.

## Cascode bias from a threshold step, tried and not kept

We tried the bias that the last paragraph asks for. VCP was the tap of a divider between two diode nodes: the old replica (MB6 under RB2, with RB2 at 37.7 um) and a regular-Vt pfet_01v8 diode (20/0.35) on a 1/2 nfet sink of 3 to 5 uA, with 40 and 124 um of high-R poly putting VCP a quarter of the way from the first to the second. The step between the two kinds of pfet moves little with temperature (0.43 V at ss_cold, 0.40 V at ss_hot) while RB2's drop grows, so the cold corners gained against ss_hot. MP1, MP2 and MP3 kept at least 141, 138 and 385 mV at ss_cold, 118, 128 and 122 mV at ss_hot and 153, 180 and 135 mV at ff_cold through the RST edges (scratch transient above, schematic), for 4.9 uA more. Noise (119.3 e- at ss_hot), preamp_pm (57.7 deg at ss_hot, 0.5 pF), reset_pm, injection and the frame's gain hardly moved (`signoff sim` on commit bdc87ad, extracted integrator).

It was not kept, because the channel's operating point became harder to find. Already 1 um more on either divider resistor made the wakeup bench's first operating point at ss_hot fail, and with the final sizes the inject bench at ss_cold, whose operating point needs ngspice's transient fallback with either bias, stayed in that fallback for more than 10 minutes with the new bias, where the old one left it within 4 minutes (operating point of the inject deck alone, ss_cold, with EN low from the start as in every channel bench). A bench that may not finish within its time limit in CI is worse than the 5 to 22 mV that the bias gains, so the mirror is back on the resistor bias. Giving the new bias a start-up path that the operating point can follow is the next step.

The crossings were traced with both biases (same scratch transient at the crossings of benches/crossed.toml, schematic). At fs_hot (1.8 V, 85 C) MP1's VSG is 0.46 V while the vdsat of MP1 and MP3 add up to 0.50 V, so MP3 sits 146 mV into triode through the edge with the resistor bias (159 mV with the tried one), and at ff_hot_lv (1.62 V, 85 C) 102 mV (114 mV). At fs_cold MP1 keeps 62 mV with the resistor bias. No cascode bias fits both devices at the hot crossings; that needs a mirror whose VSG exceeds the two vdsat by more, for example longer or regular-Vt devices, which moves D1 and the second stage's input.
