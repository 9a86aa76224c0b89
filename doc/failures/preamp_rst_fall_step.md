# Preamp: step on PRE when reset ends

When RST fell, PRE dropped by 45 mV and settled with the 10 ns time constant of the integrating loop, so 15 mV was left when PHIR opened 12.5 ns later. Most of the charge came from the reset amplifier turning off. Its output devices' gates swing by about a volt and couple about 2 fC into IN through their overlap capacitance, and with Cr already gone that charge landed on Cf alone.

RSTI, which opens the Cr and CC2 switches, now falls about 4 ns after RST through a weak pull-up and a small capacitor on RSTB, while its rise stays fast. The reset amplifier's charge then lands on Cf + Cr, ten times smaller on PRE. The dummy on the Cr switch was trimmed from 1 um to 0.7 um, because with these edges most of the switch charge goes to PRE and a half-size dummy over-compensated.

The step is now 1 to 8 mV over corners and detector capacitances, and 1 to 2.6 mV of it is left at 12.5 ns. It is the same in every frame.

Seen in a scratch transient of preamp and reset amplifier with the detector and RST edges of 0.2 ns, tt, cdet 1 pF, schematic.
