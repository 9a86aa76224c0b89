# Preamp: Ahuja zero left the reset loop gain flat near one

With Cc into the folding node, the loop gain stops falling above gm_c/Cc and levels off at beta gm1/gm_c, because the compensation current then sees 1/gm_c instead of Cc. With gm1 near 3.6 mS and 50 uA in the cascode, that level was 0.11 with Cf alone and about 1 with Cf + Cr (beta up to 0.37), so in reset the loop crossed over near 250 MHz among the parasitic poles, with 7 to 10 dB of gain margin. Adding Miller capacitance at the same node does not help, since the level does not depend on Cc.

A separate common-gate buffer for Cc was tried next. Its sink and source put the noise of the bias diodes straight into the first-stage output, and the ENC estimate rose to 427 e-.

The fix keeps the Ahuja capacitor CC1 (1.3 pF) into F2 for the integrating state, where beta is small, and in reset switches in CC2 (0.2 pF) from PRE, behind the follower, to X through a 5 kOhm nulling resistor. The follower's gm carries the compensation current there, and the resistor puts a zero under the crossover.

Seen in a scratch loop deck cut at the PRE side of Cf (Tian's method), tt, cdet 1 pF, schematic.
