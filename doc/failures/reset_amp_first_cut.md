# Reset amplifier: tail headroom and output leakage

The first cut had an undegenerated pfet_01v8_lvt pair (6/1) at 20 uA a side. At ss_cold its gate-source voltage was 0.96 V, which left the tail 0.21 V at 1.62 V. Its PMOS output mirror was lvt, and with the amplifier off it leaked 9 pA into IN at tt and 44 pA at ss_hot.

The pair is now 20/1 with split tails and a 10 kOhm resistor between the sources, so gm is set near 100 uS with a low gate-source voltage. The PMOS output mirror is regular Vt (10/1) and the NMOS drivers are 4/2. Leakage into IN with RST low is now 0.7 pA at tt and 3.2 pA at ss_hot, about 1 fC over a frame.

Seen in a scratch DC sweep and operating point of the reset amplifier alone, ss_cold and ss_hot, schematic.
