# Preamp: noise at fast transistors and 85 C

The specification's noise limit holds at the worst corner of the whole supply and temperature range, and our locked fast corner is cold. With fast transistors and fast passives at 85 C the noise estimate was 127.7 e- rms at 1.98 V and 120.9 e- rms at 1.62 V against 120 e- (run N0: `signoff sim signoff/channel.toml noise --corner ff_cold --at temp=85 --at vdd=1.62,1.98` on the tree of commit 0407f04, schematic cells with the extracted integrator, 2026-12-22). The row noise_fast_hot in signoff/channel.toml now runs that case at every sign-off.

## Cause

The beta multiplier's current rises by about 45 % at ff and 85 C (A1's tail carries 1.22 mA against 0.84 mA at tt), and the drop across the folding-sink resistors rises with it, to 0.35 V at N1 against 0.27 V at tt. The cascode replica stood on four sink-resistor units, so it put the folding nodes at twice that drop, 0.69 V. At the same time the lvt pair's threshold fell to 0.32 V and the tail node to 0.89 V, so the input device M1 kept only 23 mV between vds and vdsat with the channel in its integrating state.

With M1 at the edge of triode, the folding node's voltage moves its drain current, and the noise on the bias lines VCN and VSC, which the two halves otherwise cancel, reaches the output. We weighted each device's .noise contribution by the dual-slope windows in a scratch copy of the noise bench. At ff, 1.98 V, 85 C the VCN and VSC replica sources MB3 and MB7 gave 36 and 25 e-, and the cascodes MC1 and MC2 26 and 19 e-, against 7, 7, 12 and 10 e- at ss_hot, while the input pair gave about 60 and 51 e- at both corners. Lowering MC1's and MC2's gate by an ideal 100 mV in that copy took the integrated part from 127 to 110 e- with nothing else changed.

## Fix

The cascode replica now stands on two sink-resistor units, which is the sinks' own drop, and its diode MB4 is a narrow regular-Vt nfet (2.4/1) whose VGS is 0.17 to 0.26 V above MC1's. The folding nodes then sit that far above the sinks at every corner instead of at twice their drop. That takes 85 mV off them at ff, 1.98 V and 85 C and 25 mV at ss_cold, where the sinks keep 105 mV. M1 keeps 100 to 102 mV at ff and 85 C in the integrating state and 84 mV just after RST rises with 50 ke- held (oppoint deck at both supplies, schematic).

The estimate is now 114.6 e- at 1.62 V and 111.0 e- at 1.98 V at ff and 85 C, and it fell from 118.0 to 117.2 e- at ss_hot and from 96.9 to 96.2 e- at tt (noise bench, schematic cells with the extracted integrator, tree of this change). The preamp loop's worst margin moved from 57.8 to 57.2 deg.

## Still open

MP3, the mirror cascode on A1's diode side, stays in triode at ff and 85 C, about 90 mV in the integrating state. The margins of MP1 and MP3 add up to MP1's VSG less both saturation voltages, and at ff and 85 C the lvt mirror's threshold is 0.19 V, so that sum is about 46 mV and no cascode bias gives both devices room. Three attempts, each simulated at ff and 85 C with 1.62 and 1.98 V and at the locked corners:

| Attempt | Change | A1 margins, integrating state | Cost |
|---|---|---|---|
| 1 | mirror 30/1.5, cascodes 360/0.35, MN2 30/0.8, RB2 48 um | at least 103 mV | preamp loop with RST high 46.4 deg at ss_hot, 0.5 pF |
| 2 | mirror 20/1.1, cascodes 360/0.35, MN2 32/0.8, RB2 50 um, CC2 32 x 32 um, RZ 3 um | at least 100 mV | 56.2 deg, but injection 0.118 % FS at ss_hot (0.058 % FS and 52.2 deg with CC2 28 x 28 um and RZ 5 um) |
| 3 | mirror 30/0.6, RB2 38 um | MP3 25 mV into triode | 55.6 deg |

A longer or narrower mirror raises its VSG but lowers its pole, and A1's own loop with RST high, where Cr joins the feedback, pays for it. More reset compensation buys the phase back but slows the restore after an injection. MP3 sits on the diode side, whose node is held by MP1's 1/gm, so we expect little effect on A1's gain (not simulated), and in a scratch copy of the noise bench an ideal 60 mV shift of its gate with the folding nodes already lowered changed the estimate by about 1 e-. None of the three was kept.

Seen in scratch .noise and operating-point runs of the noise bench and in the oppoint, preamp_loop and inject benches, schematic cells with the extracted integrator.
