# Preamp: reset-state margin below 55 degrees with the well diodes

With the follower's well diodes on PRE and MN2 lengthened to 0.8 um for headroom, preamp_pm in reset fell to 54.3 degrees at ss_hot and 55.0 degrees at ss_cold, cdet 0.5 pF. The diode puts about 50 fF on PRE, and the longer MN2 lowered the second stage's transconductance.

We gave the second stage about 190 uA at tt (MP5 80/1) and MN2 a width of 24 um, enlarged CC2 from 19 to 24 um square (about 1.15 pF) and shortened RZ to 7 um (about 1.8 kOhm). The reset-state margin went back to at least 58.8 degrees with ideal bias currents, and to 61 degrees at ss_hot once the bias cell and the real loads were in the bench.

Seen in signoff sim preamp_loop, ss_hot and ss_cold, cdet 0.5p, schematic.
