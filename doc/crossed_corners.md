# Crossed corners

The locked corners pair slow transistors with low supply and high passives, and fast transistors with high supply and low passives. The specification's ranges also allow the crossings below, and `make crossed` (benches/crossed.toml) runs each block's shortest bench, the frame and the 11-step transfer at all ten of them, on the schematic netlists. It is outside CI.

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

## Run NC

Every figure in the two tables below comes from run NC: `signoff sim benches/crossed.toml preamp_loop reset_loop s2d_loop integrator_loop cmfb_loop startup frame` and then `signoff sim benches/crossed.toml linearity`, both at the ten crossings with `--schematic`, on 2026-12-22, in a clone of commit f658bf0 with the linearity bench added to benches/crossed.toml as it is now. The circuits and benches of f658bf0 are those of commit 40e6b63. All cells are schematics, the sequencer included as the kit's transistor netlists. The two runs took 10 and 17 minutes on 8 cores.

Each loop figure is the lowest over the bench's cases (for the preamp loop, RST low, and RST high with A2 held off; for both the preamp and the reset loop, 0.5, 1 and 1.5 pF at the input). Each heading gives the row's limit.

| Crossing | Preamp (deg, min 55) | Reset loop (deg, min 45) | S2D (deg, min 45) | Integrator (deg, min 45) | CMFB (deg, min 55) | Bias start-up (uA, min 1) |
|---|---|---|---|---|---|---|
| ss_cold_hv | 59.4 | 57.4 | 65.4 | 52.3 | 75.0 | 8.58 |
| ff_hot_lv | 61.5 | 56.6 | 70.1 | 59.7 | 78.0 | 11.16 |
| tt_rc_high | 62.0 | 60.3 | 71.4 | 55.8 | 75.9 | 8.46 |
| tt_rc_low | 59.6 | 52.5 | 63.2 | 56.9 | 76.7 | 12.55 |
| ss_cold_rc_low | 57.2 | 55.1 | 60.7 | 54.0 | 75.8 | 10.31 |
| ff_cold_rc_high | 63.6 | 60.4 | 69.1 | 53.8 | 72.9 | 7.09 |
| sf_cold | 62.7 | 57.8 | 67.1 | 51.1 | 71.8 | 8.27 |
| sf_hot | 59.6 | 56.7 | 68.7 | 55.9 | 76.4 | 11.38 |
| fs_cold | 61.3 | 57.4 | 67.5 | 55.8 | 75.6 | 8.42 |
| fs_hot | 60.6 | 58.7 | 70.5 | 60.2 | 79.1 | 11.52 |

The whole channel at the same crossings (frame bench for the gain, held full scale and supply current; linearity bench for the nonlinearity, endpoint fit over 11 steps):

| Crossing | Charge gain (uV/e-, 13.6 to 18.4) | Held full scale (V, 0.45 to 1.45) | Supply current (mA) | Nonlinearity (% FS, max 0.25) |
|---|---|---|---|---|
| ss_cold_hv | 17.91 | 0.895 | 2.21 | 0.016 |
| ff_hot_lv | 15.64 | 0.782 | 2.81 | 0.031 |
| tt_rc_high | 11.49 | 0.574 | 2.17 | 0.011 |
| tt_rc_low | 25.69 | 1.284 | 3.17 | 0.059 |
| ss_cold_rc_low | 27.05 | 1.353 | 2.48 | 0.248 |
| ff_cold_rc_high | 11.45 | 0.573 | 1.87 | 0.007 |
| sf_cold | 17.33 | 0.867 | 2.05 | 0.017 |
| sf_hot | 16.29 | 0.814 | 2.88 | 0.010 |
| fs_cold | 17.28 | 0.864 | 2.17 | 0.016 |
| fs_hot | 16.20 | 0.810 | 3.00 | 0.030 |

## What the crossings show

- Every loop margin and every start-up current holds its row. The closest are the integrator at sf_cold (51.1 deg) and ss_cold_hv (52.3 deg) and the reset loop at tt_rc_low with 1.5 pF (52.5 deg).
- The gain misses its row wherever the passives are off typical, as at the locked corners, and further: 27.05 uV/e- at ss_cold_rc_low and 11.45 at ff_cold_rc_high, against 24.40 and 10.98 at the locked corners (run L). The cause is the same (the gain follows (T / (R Cint)) * 2 / Cf with no trim), and the gain row stands in the open items after three attempts. The held full scale stays inside 0.45 to 1.45 V at every crossing.
- With slow transistors and fast passives at 1.62 V and -40 C (ss_cold_rc_low), the untrimmed gain asks the integrator for 1.35 V of differential swing, about 0.68 V per side on 1.62 V, and the nonlinearity reaches 0.248 % FS against 0.25, met by 0.002 on the schematic. The error against the endpoint line grows steadily with the packet and falls back at the last step, so the transfer compresses near full scale. Where it compresses was not traced; the integrator's output stacks are the likely place, as its sources and sinks keep only 15 to 59 mV past vdsat at the locked corners (an open item). With the integrator extracted, as the sign-off simulates it, the gain is 25.73 uV/e- there, 4.8 % below the schematic's, and the nonlinearity 0.155 % FS (run NX: the linearity bench at ss_cold_rc_low, tt_rc_low and ff_hot_lv through a scratch copy of benches/crossed.toml that adds the integrator's layout as signoff/channel.toml does, 13 minutes, same clone; tt_rc_low 24.41 uV/e- and 0.052 % FS, ff_hot_lv 14.95 uV/e- and 0.038 % FS). A row can't hold this case, because a row runs only at the locked corners, whose passives follow the process; it is kept here and rerun by `make crossed`.
- The supply current at the crossings runs from 1.87 to 3.17 mA. The specification bounds it at the typical corner only (2.566 mA in run L); low resistors raise the bias cell's current, and with it every block's, and 85 C raises it too.

## Cases that failed here, and what became of them

- **S2D offset at fast transistors and 85 C (mended, now a row).** At ff_hot_lv and fs_hot the S2D's output first sat 21 and 53 mV below VREF with PRE at VREF, against the 20 mV that s2d_loop allows. The lvt pair's threshold drops to about 0.39 V there, and the degenerated mirror held the pair's drain so high that one input device sat 81 mV into triode. The mirror devices are now lvt, with shorter degeneration and a wider output device (failure note "S2D design failures"). The row s2d_pm_fast_hot of the channel's configuration now runs s2d_loop at ff_cold's process and passives at 85 C, 1.62 and 1.98 V, where the bench prints no margin when the output is more than 20 mV off VREF. The earlier S2D misses it there (26 and 21 mV off, no margin printed), and the present one meets it with 64.4 and 64.8 deg (`signoff sim signoff/channel.toml s2d_loop --corner ff_cold --at temp=85 --at vdd=1.62,1.98`, schematic, on f658bf0 and on a copy with the S2D of before the mend, 2026-12-22).
- **Integrator common mode at fs_cold (mended).** The output common mode sat at 0.788 V, 120 mV below VDD/2, and both integrator benches rejected the point. The sinks' reference came from a narrower pfet than the tail's, in another width bin of the kit's model, so the sinks' excess over the half-tail moved with process and temperature. The reference is now two tail fingers in series (failure note "Integrator: output swing at fast transistors and 1.62 V"), and the common mode sits within 37 mV of VDD/2 at every crossing (0.866 V at fs_cold in run NC). No row holds this case: it needs the fs process, and a row runs only at the locked corners.
- **cmfb_loop's hold copies at ff_hot_lv and fs_hot (bench mended).** The bench's hold copies reached only 0.27 to 0.30 V of differential output, under the 0.3 V that it asks, because their output was set by a fixed summing-node difference through the OTA's DC gain, which is lowest there. They now servo that difference until the output is 0.4 and 0.65 V. This was the bench's fault, not the circuit's.
- **A1's mirror cascode at the hot crossings (listed).** At fs_hot and ff_hot_lv MP1's VSG is smaller than the vdsat of MP1 and its cascode MP3 together (0.46 V against 0.50 V at fs_hot), so MP3 sits 144 and 98 mV into triode 2 ns after RST rises with 50 ke- held and 134 and 86 mV in the integrating state, and at fs_hot the input device M1 keeps 65 and 79 mV (oppoint deck at those crossings, schematic, tree of commit 40e6b63). With RST low at fs_hot, MP1's VSG is 0.455 V, its vdsat 0.307 V and MP3's 0.186 V (scratch operating-point deck of A1 taken from the preamp loop bench, schematic, 2026-12-22). Tried and not kept: a cascode bias from a threshold step (159 and 114 mV into triode); the three longer or narrower mirrors of the failure note "Preamp: noise at fast transistors and 85 C", which cost the preamp loop's margin with RST high or the injection row; and a regular-Vt mirror of the same size, which raises MP1's VSG to 1.06 to 1.29 V and gives MP3 at least 447 mV at both hot crossings, but puts the cascode MC1 32 to 83 mV into triode at ss_cold, ss_hot, ss_cold_rc_low and ff_hot_lv (same scratch deck). At these two crossings the preamp's loop margins, the gain, the held full scale and the nonlinearity hold their rows (tables above), and the case stands in the open items as crossed_hot_preamp_mirror.
