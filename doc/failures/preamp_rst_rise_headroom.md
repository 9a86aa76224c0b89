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

## Cold corners still short with the resistor bias

With the 10 uA tails MP1 and MP2 kept only 95 and 92 mV at ss_cold, and MP1 78 mV at ff_cold. At these corners the source of A2 still runs alone at its full copy (8 to 10 uA at ss_cold, 17 to 18 uA at ff_cold) until DA has charged, because A2's side that senses PRE carries almost no current while PRE is well above VRST. At ss_cold even 12 to 16 mV/ns costs A1's mirror 40 mV. Tails of 5 uA with RD cut to 2 um gave 105 and 107 mV at ss_cold and 97 mV at ff_cold, but the reset loop at ss_hot fell to 16 MHz and the injection residual in the scratch transient rose to 0.095 % (0.028 % with 10 uA tails, 0.010 % with 20 uA), too close to the 0.1 % row. Halving the output mirrors instead gave 0.115 %.

So the fix had to come from A1's side. MP1 and MP3 share the room between VDD and D1, and the cascode bias VCP decides how it is split: the deeper VCP sits below VDD, the more MP1 gets and the less MP3 keeps. With VCP from an ideal source in the scratch transient, MP1, MP2 and MP3 all keep 100 mV through the edge for VDD - VCP of at least 0.912 V at ss_cold (MP3 still has 349 mV at 1.0 V), 0.813 to 0.863 V at ss_hot and 0.826 to 0.93 V at ff_cold. The resistor bias gave 0.903, 0.862 and 0.802 V, because the drop of RB2 grows with temperature (with the bias current and the poly), while the cold corners wanted more than ss_hot. Two tries with RB2 shorted did not fit either: MB6 shrunk to 1/0.55 left MP1 153, 174 and 154 mV idle at ss_cold, ss_hot and ff_cold, and a regular-Vt MB6 gave 297, 181 and 355 mV but left MP3 only 20 mV at ff_cold.

## Cascode bias from a threshold step

VCP is now the tap of a divider between two diode nodes. VCL is the old replica (MB6 under RB2, 10 uA from MB5), and VCR is a regular-Vt pfet_01v8 diode MB9 (20/0.35) on MB10 (1/2, which sinks 3.0 to 5.0 uA at ss_cold to ff_cold, 4.7 uA at tt). RB4 (40 um, about 37 kOhm) and RB5 (124 um, about 114 kOhm) put VCP a quarter of the way from VCL to VCR, so the mirror gets about three quarters of RB2's drop plus a quarter of the step between the two kinds of pfet. That step moves little with temperature (MB9's VSG less MB6's is 0.43 V at ss_cold and 0.40 V at ss_hot), while RB2's drop grows (0.31 V at ss_cold, 0.42 V at ss_hot), so the cold corners gain against ss_hot. The step is largest at ff_cold (0.58 V), where the edge costs MP1 the most. These levels are from a scratch operating point with PRE at VREF (schematic). RB2 went from 39 to 37.7 um to keep ss_hot in the middle of its window. VDD - VCP is now 0.957 V at ss_cold, 0.837 V at ss_hot and 0.890 V at ff_cold.

| Device | ss_cold idle | ss_cold reset | ss_hot idle | ss_hot reset | ff_cold idle | ff_cold reset | tt idle | tt reset |
|---|---|---|---|---|---|---|---|---|
| MP1 | 179 (133) | 141 (94) | 148 (168) | 118 (138) | 205 (132) | 153 (78) | 173 (150) | 133 (109) |
| MP2 | 179 (133) | 138 (91) | 163 (183) | 128 (149) | 239 (162) | 180 (103) | 199 (175) | 153 (128) |
| MP3 | 418 (466) | 385 (433) | 144 (122) | 122 (100) | 186 (264) | 135 (211) | 156 (181) | 115 (139) |
| MP4 | 428 (472) | 401 (446) | 307 (286) | 281 (260) | 657 (731) | 617 (691) | 477 (500) | 443 (466) |

Margins in mV between vds and vdsat, with the new bias and, in parentheses, with the resistor bias, both with 10 uA tails, from the scratch transient above (schematic). MC2, MS1, MS2 and MNF do not change. The divider and the regular-Vt branch add 4.9 uA to the frame's mean current. After the change (schematic cells, extracted integrator):

| Check | Bench and corner | Before | After |
|---|---|---|---|
| Preamp phase margin, cdet 0.5 pF | preamp_loop, ss_hot | 57.8 deg | 57.7 deg |
| | preamp_loop, ss_cold | 61.6 deg | 61.8 deg |
| | preamp_loop, ff_cold | 62.0 deg | 62.4 deg |
| Input-referred noise | noise, ss_hot | 119.4 e- | 119.3 e- |
| | noise, tt | 97.6 e- | 97.7 e- |
| 200 ke- injection residual | inject, ss_hot | 0.0256 % FS | 0.0256 % FS |
| | inject, ss_cold | 0.0093 % FS | 0.0097 % FS |
| | inject, ff_cold | 0.0025 % FS | 0.0026 % FS |
| Reset loop phase margin, cdet 1.5 pF | reset_loop, ff_cold | 52.6 deg | 52.6 deg |
| 20 mV pedestal, output shift | pedestal, ss_cold | 0.044 % FS | 0.035 % FS |
| Integral nonlinearity | linearity, ss_cold | 0.083 % FS | 0.073 % FS |
| Supply current, frame mean | frame, tt | 2.572 mA | 2.577 mA |
| Charge gain, frame | frame, tt | 16.14 uV/e- | 16.14 uV/e- |
| First held result after EN, against a settled one | wakeup, tt | 0.077 % FS | 0.079 % FS |
| | wakeup, ss_cold | 0.032 % FS | 0.023 % FS |
| | wakeup, ss_hot | | 0.046 % FS |
| | wakeup, ff_cold | | 0.073 % FS |

The checks in this table and the operating-point table were run with RB4 and RB5 at 41 and 126 um. They went to 40 and 124 um afterwards, because with the bias off (EN low) the wakeup bench's first operating point at ss_hot did not converge with 41 and 126 um (source stepping failed, as gmin stepping also does on the resistor bias), and converges with 40 and 124 um at all four corners. The margins in the table above, the noise at ss_hot (119.3 e-) and the wakeup bench at ss_cold and ss_hot are with 40 and 124 um, and the margins moved by 1 mV at most. The "before" figures of the injection at ss_cold and ff_cold are those given above for the 10 uA tails, the phase margins at ss_cold and ff_cold and the pedestal come from the same bench on the resistor bias, and the rest are those of the sign-off run in the README. In the regenerated operating-point table (doc/operating_points.md) the smallest margin of A1 over the nine snapshots is now 115 mV at ss_cold (MS2, unchanged) and 135 mV at ff_cold (MP3, as RST rises with 50 ke- held), and MP1 and MP2 keep at least 178 mV. The new devices keep 399 mV or more (MB10).

We also tried a bias that follows the mirror itself, with VCP halfway between the replica and a stack of an MP1 replica and an MP3 replica, and RB2 shorted. It kept MP1 and MP3 at 120 mV each at ss_hot, but MP1 only 113 mV at ff_cold, and it needed 600 kOhm of divider for 1 uA, so it was not kept.

## Still open

At some crossings the mirror and its cascode do not both fit, whatever VCP is. At fs_hot (1.8 V, 85 C) MP1's VSG is 0.46 V while the vdsat of MP1 and MP3 add up to 0.50 V, so MP3 sits 159 mV into triode through the edge (146 mV with the resistor bias), and at ff_hot_lv (1.62 V, 85 C) 114 mV (102 mV before). At fs_cold the room is there (VSG 0.60 V against 0.28 V of vdsat) but the new VCP sits about 35 mV deeper than the even split, so MP3 keeps 83 mV through the edge, where MP1 kept 62 mV with the resistor bias. Every other crossing keeps at least 111 mV (MP3 at tt_rc_high). At rest the mirror current follows the replica's within 7 % at every corner and crossing (8.5 to 9.1 times MB6's current), so the spread is in the room itself. These figures are from the scratch transient at the crossings of benches/crossed.toml and a scratch operating point (schematic), outside the corners that CI runs. More room at fs_hot needs a mirror whose VSG exceeds the two vdsat by more, for example longer or regular-Vt devices, which moves D1 and the second stage's input.

A2 itself needs 8 to 11 ns from the RST rise before its output conducts with 20 uA tails, and 10 to 18 ns with 10 uA tails, because BPA starts from VDD and DA, DB and G3 from their clamps. The oppoint bench's first snapshot, 2 ns after RST rises, finds all of A2 still off, so the switch MKA (its vds is DA) and the diodes MNA, MNB and MPC show about -40 mV there. The restore is still complete well before RST falls, and the injection row, which adds 200 ke- 25 ns into reset, is met at ss_cold, ss_hot and ff_cold.
