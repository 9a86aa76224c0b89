# S2D design failures

## Input pair crushed, loop gain 166

The first cut used a pfet_01v8_lvt pair of W = 24 um, L = 0.5 um over 4/1 NMOS mirror loads. The loads needed 0.9 V of gate drive at 50 uA, which left the pair 0.27 V of drain-source voltage, and an L = 0.5 um lvt device has an output conductance near 33 uS even in saturation. The DC loop gain was 166 and INV sat 20 mV low (draft netlist, scratch run at tt). The pair went to L = 1 um, the loads were widened so that their gate voltage matches the output transistor, and the output transistor was sized for the same current density.

## Output stage in triode at INV = 0.25 V

With M5 at W = 32 um, L = 1 um its saturation voltage was 0.22 V at ss_hot, so at INV = 0.25 V its output conductance rose from 19 uS to 132 uS. The open-loop gain fell from 680 to 358 over the signal range and the transfer bowed by 0.055 % of the INV span (draft netlist, scratch run at ss_hot). M5 went to W = 96 um, which brings the bow to 0.007 % at ss_hot.

## Output noise 68 nV/rtHz at 1 MHz

The 40 kOhm pair RIN and RF alone give 36 nV/rtHz at INV. The first noise run gave 68 nV/rtHz at tt, and the device breakdown put 38 nV/rtHz on each NMOS mirror load, mostly flicker, because the loads had more transconductance than the input pair (draft netlist, scratch .noise at tt). Degenerating the mirror with 3 kOhm res_high_po resistors and doubling its width cut the output noise to 44 nV/rtHz (s2d_loop, tt). The degenerated mirror also has a higher output resistance, so the DC loop gain rose to about 900.

## Loop bench read 4 to 7 degrees high

Driving VREF and taking T = H/(1 - H) from the summing-node response looked attractive because it needs no break. It read 4 to 7 degrees more phase margin than a Tian break at the output side of RF on an opened copy of the netlist, because a signal entering at VREF reaches the first-stage output without passing the mirror pole. The bench now drives the summing node and the output of two copies in turn through 1 F and multiplies the two transfers. On the schematic this reads 1 to 3 degrees below the Tian break at every corner (67.2 against 69.0 deg at tt, 61.2 against 62.5 deg at ff_cold), so it errs on the safe side.

## Input pair in triode at fs and ff, 85 C

With PRE at VREF, INV sat 53 mV below VREF at fs_hot and 21 mV below at ff_hot_lv, against the 20 mV that s2d_loop allows, and the loop gain there fell to 48 dB (crossed corners, s2d_loop, schematic). The lvt input pair's threshold drops to 0.38 to 0.40 V at those crossings, so the tail sat only about 1.1 V high, while the degenerated mirror held D1 at 0.88 V (0.69 V of gate voltage and 0.18 V across RS3). M1 was left 81 mV into triode, its output conductance rose to 128 uS, and the 170 mV between D1 and X1 became an input offset. M2 was only 110 mV clear.

The mirror loads went to nfet_01v8_lvt and their degeneration from 8 to 5 um (about 1.6 kOhm), which brings D1 down by about 0.2 V, and M5 went from 96 to 128 um so that X1, the gate of M5, sits about 30 mV lower as well. The PMOS current units went from 8 to 12 um, because the tail had only 99 mV of margin at ss_cold. Now the offset is within 2.3 mV at the four locked corners and at both crossings, every device of the S2D keeps at least 125 mV at ss_cold, fs_hot and ff_hot_lv, and the output noise at 1 MHz went from 52.2 to 51.8 nV/rtHz at ss_hot. The phase margin is 62.9 deg at ff_cold, its lowest (s2d_loop, schematic).

The case is kept as the channel's row s2d_pm_fast_hot: s2d_loop at ff_cold's process and passives at 85 C, 1.62 and 1.98 V, where the bench prints no margin when INV is more than 20 mV off VREF. The S2D of before this change misses it there (INV 26 and 21 mV low), and the present one meets it with 64.4 and 64.8 deg (`signoff sim signoff/channel.toml s2d_loop --corner ff_cold --at temp=85 --at vdd=1.62,1.98`, schematic, 2026-12-22).
