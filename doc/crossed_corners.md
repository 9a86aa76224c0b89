# Crossed corners

The locked corners pair slow transistors with low supply and high passives, and fast transistors with high supply and low passives. We also ran each block's shortest bench once at the crossings that the specification's ranges allow, with `make crossed` (benches/crossed.toml) on 2026-12-20, on the schematic netlists. The frame bench was run at fs_cold only. The integrator and CMFB columns were run again on 2026-12-22, after the integrator's bias was changed for the output swing at 1.62 V (`signoff sim benches/crossed.toml integrator_loop cmfb_loop` at the ten crossings, schematic). The preamp, reset-loop and start-up columns were run again on the same day on the tree of commit 40e6b63, after A1's folding nodes were lowered for the noise at fast transistors and 85 C (`signoff sim benches/crossed.toml preamp_loop reset_loop startup` at the ten crossings, schematic). These runs are outside CI.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_cold_hv | ss, 1.98 V, -40 C, typical R and C |
| ff_hot_lv | ff, 1.62 V, 85 C, typical R and C |
| tt_rc_high | tt, 1.8 V, 27 C, high R and C |
| tt_rc_low | tt, 1.8 V, 27 C, low R and C |
| ss_cold_rc_low | ss, 1.62 V, -40 C, low R and C |
| ff_cold_rc_high | ff, 1.98 V, -40 C, high R and C |
| sf_cold, sf_hot | sf, 1.8 V, -40 C and 85 C |
| fs_cold, fs_hot | fs, 1.8 V, -40 C and 85 C |

Each figure is the lowest over the bench's cases (for the preamp loop, RST low, and RST high with A2 held off; for both the preamp and the reset loop, 0.5, 1 and 1.5 pF at the input). A dash marks a run whose bench rejected its own operating point, so it printed no margin.

| Crossing | Preamp (deg, min 55) | Reset loop (deg, min 45) | S2D (deg, min 45) | Integrator (deg, min 45) | CMFB (deg, min 55) | Bias start-up (uA, min 1) |
|---|---|---|---|---|---|---|
| ss_cold_hv | 59.4 | 57.4 | 70.6 | 52.3 | 75.0 | 8.58 |
| ff_hot_lv | 61.5 | 56.6 | 69.6 * | 59.7 | 78.0 | 11.16 |
| tt_rc_high | 62.0 | 60.3 | 76.3 | 55.8 | 75.9 | 8.46 |
| tt_rc_low | 59.6 | 52.5 | 65.7 | 56.9 | 76.7 | 12.55 |
| ss_cold_rc_low | 57.2 | 55.1 | 62.6 | 54.0 | 75.8 | 10.31 |
| ff_cold_rc_high | 63.6 | 60.4 | 76.1 | 53.8 | 72.9 | 7.09 |
| sf_cold | 62.7 | 57.8 | 70.6 | 51.1 | 71.8 | 8.27 |
| sf_hot | 59.6 | 56.7 | 71.6 | 55.9 | 76.4 | 11.38 |
| fs_cold | 61.3 | 57.4 | 71.3 | 55.8 | 75.6 | 8.42 |
| fs_hot | 60.6 | 58.7 | 70.1 * | 60.2 | 79.1 | 11.52 |

Every margin holds its row. Three cases failed a bench's own operating-point check in the first runs:

- At fs_cold the integrator's output common mode sat at 0.788 V, 120 mV below VDD/2, and both integrator benches rejected the point (they allow 100 mV). The sinks' reference then came from a narrower pfet than the tail's, in another width bin of the kit's model, so the sinks' excess over the half-tail moved with process and temperature beyond the common-mode sense's range. The reference is now two tail fingers in series (failure note "Integrator: output swing at fast transistors and 1.62 V"), and the common mode sits at 0.866 V at fs_cold and within 37 mV of VDD/2 at every crossing.
- At ff_hot_lv and fs_hot the S2D's output sat 21 and 53 mV below VREF with PRE at VREF, against the 20 mV that s2d_loop allows. The lvt pair's threshold drops to about 0.39 V there, and the degenerated mirror then held the pair's drain so high that one input device sat 81 mV into triode, which turned the drain difference into an input offset. The mirror devices are now lvt, with shorter degeneration and a wider output device, and the offset is -0.7 mV at fs_hot and +0.7 mV at ff_hot_lv (s2d_loop rerun on the mended S2D, schematic, marked * in the table).
- At ff_hot_lv and fs_hot the cmfb_loop bench's hold copies reached only 0.27 to 0.30 V of differential output, under the 0.3 V that the bench requires, because their output was set by a fixed summing-node difference through the OTA's own DC gain, which is lowest there. The hold copies now servo that difference in differential mode until the output is 0.4 and 0.65 V, and they reach 0.3999 and 0.6498 V at both crossings. The margins are 83.9 deg at ff_hot_lv and 84.6 deg at fs_hot, and 84.1 deg at tt (cmfb_loop, schematic at the crossings and extracted integrator at tt, run after the change). The CMFB column now holds the later runs on the changed integrator.

A1's mirror headroom at the RST rise with 50 ke- held was also traced at every crossing (scratch transient of the oppoint deck with the sequencer replaced by an RST source, schematic). At fs_hot and ff_hot_lv MP1's VSG is smaller than the vdsat of MP1 and MP3 together (0.46 V against 0.50 V at fs_hot), so MP3 sits 146 and 102 mV into triode through the edge, and at fs_cold MP1 keeps 62 mV. A cascode bias from a threshold step, tried and not kept, did no better at the hot crossings (159 and 114 mV into triode). No cascode bias fits both devices there, and this is listed in the open items. The oppoint deck's snapshots on the tree of commit 40e6b63 (fs_hot, ff_hot_lv and fs_cold, schematic) give the same picture: MP3 is 144 and 98 mV into triode 2 ns after RST rises with 50 ke- held at fs_hot and ff_hot_lv, and 134 and 86 mV in the integrating state, while at fs_cold every A1 device keeps at least 102 mV in those snapshots. At fs_hot M1 keeps 65 mV after the rise and 79 mV in the integrating state. Fast transistors with fast passives at 85 C behave alike, and the three mirrors tried there are in the failure note "Preamp: noise at fast transistors and 85 C".

The sf_cold integrator margin (51.1 deg) and the ss_cold_hv one (52.3 deg) are the closest to a row.

The crossings above did not run the linearity bench. Fast transistors with fast passives at 1.62 V, where the untrimmed gain asks for the widest output swing on the least headroom, missed the nonlinearity row (3.05 % FS at 85 C) until the integrator's bias was changed, and that case is now the row inl_fast_low_supply of the channel's configuration, run at every sign-off.
