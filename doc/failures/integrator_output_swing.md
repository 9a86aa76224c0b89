# Integrator: output swing at fast transistors and 1.62 V

The specification's nonlinearity limit holds over the whole supply and temperature range, but our locked fast corner pairs fast transistors with 1.98 V and -40 C only. With fast transistors and fast passives at 1.62 V the linearity bench gave 3.05 % FS at 85 C and 0.42 % FS at -40 C against 0.25 % FS (run K0: `signoff sim signoff/channel.toml linearity --corner ff_cold --at vdd=1.62 --at temp=-40,85` on the tree of commit 56b51fc, schematic cells with the extracted integrator, 2026-12-22). The 5 ke- steps of the held value at 85 C fell from 113 mV below 30 ke- to 92 mV at the top. The row inl_fast_low_supply in signoff/channel.toml now runs that case at every sign-off.

## Cause

The untrimmed gain at the fast passives is 22.5 to 24.3 uV/e- at 1.62 V, so 50 ke- asks for 1.13 to 1.21 V differential, about 0.6 V per side around VDD/2. That leaves about 0.2 to 0.25 V for each two-device output stack (top source and p cascode, n cascode and folding sink), whose saturation voltages add to about 0.19 V at 85 C, because these devices work near weak inversion, where vdsat does not fall below about three thermal voltages. Two things in the integrator wasted that room.

- The cascode biases ran IBIAS through a poly resistor and a triode device in series (MB14, MB15). The triode device is most resistive at low supply and, through the mobility, at high temperature, so at ff, 1.62 V and 85 C the top sources sat 245 mV and the folding sinks 287 mV past their vdsat with no signal, and the cascodes had 15 to 25 mV of vds left at full scale.
- The output common mode sat 63 mV above VDD/2 there and 45 mV below at ss_cold. The sink reference MB4 (W = 3.75 um) and the tail diode MB3 (W = 8 um) fall in different width bins of the kit's model, and their current ratio moved from 0.490 at 85 C to 0.512 at -40 C. The sinks' excess over the half-tail, which the common-mode loop balances, moved by about 20 % with it, and the sense pair needed a large input error to steer the difference.

## Scratch bench

The integrator alone, fed by the bias cell as in the model bench's integrator run, with 11 input levels whose top one gives the channel's full scale at each corner, reproduced the fault in seconds (2.6 % FS at ff, 1.62 V, 85 C on the schematic). With the extracted integrator it gave about two thirds of the channel's figure, because the channel's front end compresses too: PRE - INV between the two windows has 0.09 % FS of nonlinearity at that corner (a scratch copy of the linearity bench, attempt 2's tree).

## Attempts

Each attempt was run with the linearity bench at ff_cold, 1.62 V, -40 and 85 C, schematic cells with the extracted integrator.

| Attempt | Change | 85 C (% FS) | -40 C (% FS) | Run |
|---|---|---|---|---|
| before | | 3.048 | 0.417 | K0 |
| 1 | MB14 and MB15 out, RNC 11.2 um and RPC 10.6 um, MB4 as two 8/2 fingers in series, sinks at 34 fingers | 0.294 | 0.091 | K1 |
| 2 | as 1, with the sinks and their replica MB6 at L = 0.5, RNC 9 um and RPC 9.5 um | 0.238 | 0.083 | K2 |
| 3 | as 2, with the top sources at 45 fingers, the p cascodes at 30 and their replicas MB10, MB11 and MB13 at six, RPC 10 um | 0.226 | 0.078 | K3 |

Attempt 3 is kept. The stacked reference holds its ratio to MB3 within 0.466 to 0.475 over six corners, against 0.490 to 0.512 before, and the common mode now sits within 20 mV of VDD/2 at each of them (scratch bench). The shorter sinks lower their vdsat by about 20 mV and take capacitance off the folding nodes, so the integrator loop's worst margin rose from 53.0 deg (run J) to 59.0 deg at ss_cold, and the noise estimate at ss_hot fell from 119.4 to 118.0 e- (run K, the clean-clone CI of commit 014a1ad, which also gave the new row 0.226 and 0.078 % FS). The wider top devices lower their vdsat by about 10 mV. The cell grew from 60,025 to 67,954 um2.

## What it costs

The cascode biases now track vdsat over temperature, so the sources keep 15 to 45 mV and the sinks 35 to 51 mV past vdsat with no signal over the six corners (scratch bench, schematic), against the 100 mV of the operating-point target. With fast transistors at 1.62 V there is no room for more, and a bias that gave the slow corner more than the fast corner at the same supply would have to sense the process. The common-mode loop's gain at DC fell from 45 to 50 dB to 35 to 39.5 dB (cmfb_loop, schematic integrator), and its worst phase margin from 83.7 to 72.9 deg. The output shift for a 20 mV pedestal rose from 0.033 to 0.051 % FS at tt, and its worst from 0.069 % FS at ss_cold to 0.054 % FS at ff_cold, with 0.050 % FS over the mismatch samples against 0.039 (run J against run K, limit 0.1). The nonlinearity at the locked corners fell from 0.097 to 0.044 % FS at its worst. The margins stand as an open item in signoff/pending.
