# Bias design failures

## Start-up relaxation oscillation

In the first draft netlist the drain of MN2 sat on its own net instead of the PMOS diode node VP, so the beta multiplier had no positive feedback and no operating point other than zero. The start-up kicked the reference, released it and kicked it again, and VN sawed between 0.59 and 0.69 V with a mean current of a few microamps (scratch supply-ramp run at tt, schematic). With MN2 on VP the reference settles once and the start-up node SU stays below 11 mV at every corner.

## Current overshoot at enable

A start-up device of W = 1 um, L = 0.5 um pulled VP down hard enough that every output carried 50 to 90 uA for about 100 ns when EN rose with the supply up (scratch EN-step run, all corners, schematic). That would hit every block's bias diode with several times its current at each enable. A W = 0.42 um, L = 2 um device keeps the peak at 12 to 26 uA, and the outputs still settle within 5 % in 0.46 to 0.74 us.

## Output current wandering in transient

The output currents read through 0 V sense sources drifted by 3 to 5 % over 10 us while every node voltage held to five digits (scratch EN-step run at ss_cold, schematic). The drift is integration error in the source currents, which carry the charge of several picofarads of long-channel gate area. The startup bench therefore reads the drain currents of the model (for example the diode currents of the bench devices), and these agree with the DC operating point.
