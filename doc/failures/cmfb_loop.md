# Common-mode feedback: failures met while sizing

Superseded. These notes belong to the first integrator's degenerated sense pairs, which the resistive averaging of the revised integrator replaced. All figures here are from the schematic.

## Common mode falls at full swing

The sense devices are degenerated nfet and pfet pairs whose drains split the current between both branches, so only the common mode reaches the OTA. In the first cut the nfet side was nfet_01v8. In a scratch open-loop DC sweep at ff_cold the output common mode fell by 73 mV when the outputs reached 0.35 V and 1.63 V, which pushed the low output into the n cascode's triode region. The common mode settles where the turn-on points of the two sense types sit symmetrically about VDD/2, and nfet_01v8 turns on too late. With nfet_01v8_lvt and the final sizes the shift at full swing is -17 mV at ff_cold, +11 mV at ss_cold and under 7 mV at tt and ss_hot.

## Static common-mode offset

At zero swing the output common mode sat 16 to 42 mV below VDD/2 (ss_cold worst). The tail and the sink feed are mirrored from the same pfet diode at different drain voltages, and with L = 1 the mismatch reached a few microamps. We doubled the pfet mirror length and cut the sense degeneration from 20 kOhm to 7 kOhm. The offset is now -1 mV at tt and -11 mV at ss_cold.

## Hold copy at the wrong operating point

In the first version of the cmfb_loop bench the hold copy had only the 1 TOhm resistors at its summing nodes, so .op put them at the output level (0.8 V) and the input pair's tail collapsed. In a frame the summing nodes keep their charge near VREF during HOLD, so the bench now ties them to VREF through 1 GOhm, which is far below the loop's band.
