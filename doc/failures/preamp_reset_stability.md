# Preamp: reset state too slow for the reset loop

With 1.2 pF of extra Miller capacitance in reset, A1 crossed over at 41 MHz with Cf + Cr at cdet 1.5 pF, and the reset loop through A2 (32 MHz) had 36 to 40 degrees of margin at tt. Taking capacitance out raised A1's crossover but cost its own margin at cdet 0.5 pF (58 degrees).

Three changes restored both. The mirror devices went from 20/1 to 10/0.5, which moves the mirror pole from about 250 MHz towards 1 GHz. The second stage went from 120 uA to 160 uA. The reset capacitor CC2 shrank to 0.2 pF and gained a 5 kOhm nulling resistor. The margins are now at least 59 degrees for A1 in reset and 51 degrees for the reset loop over all corners and detector capacitances.

Seen in scratch Tian loop decks for A1 and for the reset loop, tt, cdet 0.5 pF and 1.5 pF, schematic.
