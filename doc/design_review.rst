Design review
=============

The findings below came from reading the plan against the specification before any circuit
existed, with concrete cases worked through it and no circuit simulated. Each one comes with
its failing case. The fixes are in the plan and in the circuits, and no limit of the
specification was eased for any of them. A second reading of the plan added R10 and R11, and
each of those was then checked on the built circuit by the test or run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 200 ke- packet during reset with Cf alone: the reset loop cannot decay faster than
       half of A1's closed-loop pole (tau of 9 ns or more), PRE clips, and a 5 uS reset
       amplifier gives a microamp or two. The residual is 0.22 % of full scale at typical and
       several percent at ss_hot.
     - blocks the injection row
     - Cr of about 0.45 pF across Cf and more Miller capacitance in A1 while RST is high, and
       A2 with gm near 100 uS, for a 64 mV excursion and tau near 5 ns.
     - inject bench at every corner; reset_loop at 0.5, 1 and 1.5 pF; preamp_loop in both
       compensation states
   * - R2
     - Ra and Rb parked from VREF to the summing nodes: when HOLD connects the ADC's 2 pF,
       the summing nodes move by 0.25 to 0.4 V and charge leaks away through 40 kOhm. That
       costs 2.5 to 4 % of gain and up to 2.5 % of full scale in nonlinearity, and an OTA
       offset ramps the held output.
     - blocks the INL row
     - The steering, park and clear switches sit at the summing-node end. Ra always runs from
       PRE and Rb from INV, and the summing nodes see them only inside PHIR and PHIS.
     - linearity at ff_cold; frame and linearity read the ADC's capacitors after HOLD falls
   * - R3
     - The resistors' noise reached Cint with one sign from the clear to the sample, adding
       25 e- at typical, which a window weighting would not have seen.
     - degrades noise
     - Removed by the fix of R2: resistor noise now enters only inside the windows.
     - noise bench; the weighting's tests
   * - R4
     - The gain spread was understated. With the poly resistor's temperature coefficient and
       the MIM edge term, the gain factor is 0.66 at ss_hot, 0.70 at ss_cold and about 1.6
       at ff_cold, so centring the typical gain on the corners left the function row no margin.
     - blocks function; the gain row is unmet
     - Typical gain kept at 16 uV/e- with parasitics. The function row spans what the passive
       corners allow (0.45 to 1.45 V). The gain row stays binding and is recorded as missed at
       three corners, with three attempts.
     - function and gain rows at every corner
   * - R5
     - HOLD falling and CLR rising on one clock edge: tens of picoseconds of overlap between
       the ADC's switch and the clear cost a percent-level gain error that moves with corner.
       PHIS ending and HOLD rising race in the same way.
     - degrades gain and function
     - HOLD and CLR change half a cycle away from the controls they follow.
     - sequencer test (guard intervals); frame and linearity
   * - R6
     - In .noise and .ac with A2 off, Cf and Cint are open at DC, so A1 and the integrator
       have no DC feedback and rail.
     - blocks noise; voids the loop rows
     - Noiseless bench resistors across Cf and each Cint, and an operating-point check in each
       bench before it measures.
     - noise bench and the five loop benches
   * - R7
     - PMOS input pairs at 0.45 V: pfet_01v8 has a threshold near 1.1 V at -40 C, so the tails
       are in triode at 1.62 V.
     - blocks gain, INL, noise and stability at ss_cold
     - Both input pairs are pfet_01v8_lvt.
     - every row at ss_cold
   * - R8
     - At ss_hot the noise budget reaches 105 to 113 e- against 120 e-, with flicker near 67 e-
       for a short input pair. The stretch row needs about 8 mS per side.
     - degrades noise; stretch row unmet
     - Long, large-area lvt input pair, and the flicker line checked in the first .noise run.
     - noise row at ss_hot; noise_stretch printed
   * - R9
     - Planted faults rerunning the long benches at every corner would take CI past 30 minutes.
     - degrades the CI time
     - One transient per mismatch seed on the pedestal bench; faults aim at short benches.
     - CI wall time at each landing
   * - R10
     - The frame text and table disagreed on CLR. The table put CLR in the second half of
       cycle 3, so it fell on the edge that opens PHIR, and a falling-edge register would have
       held the clear 12.5 ns into the window. A 20 mV pedestal then moves the output by
       1.6 % of full scale.
     - blocks pedestal and gain
     - HOLD ends in the middle of cycle 2, CLR is high in the first half of cycle 3 as the AND
       of a rising-edge and a falling-edge register, and RST rises in the middle of cycle 0, so
       every control stays half a cycle from the windows.
     - sequencer test (every edge and guard); pedestal bench
   * - R11
     - The loop benches did not say which switch state they test. A1 has a feedback factor of
       0.06 with RST low and 0.37 with RST high, with different compensation, and the CMFB
       loop sees the ADC's 2 pF only during HOLD, so a bench in one state can miss a lower
       margin in another.
     - voids the preamp and CMFB stability rows
     - preamp_loop measures A1 with RST low, and RST high with A2 held off, cmfb_loop in the
       integrating, clear and hold states with each state's load, and each prints the lowest margin.
     - preamp_pm and cmfb_pm at every corner

One point was raised and not taken. Printing the gain row as missed after three attempts was
said to come close to easing it. The limit is unchanged and the row is printed as unmet at
every run.


Review of the first channel
---------------------------

The first whole channel was then read as a designer would read it: its netlists, its operating
points at tt, ss_cold and ff_cold, its frame waveforms, its loop, noise and start-up benches, its
tests and its documents. The findings below came with their failing cases, and each was mended at
its cause or is stated as open with its best figure. The figures are from the schematic unless
the entry says that the integrator was extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The integrator's top sources kept 19 to 53 mV between vds and vdsat at every corner (PXP
       at 1.48 V on a 1.62 V supply at ss_cold), and the p cascode under 85 mV at ff_cold full
       scale.
     - degrades gain, INL and mismatch tolerance
     - Folding devices widened for a lower vdsat, and each cascode bias taken from IBIAS
       through a poly resistor, so that the margins track vdsat. Open: fast transistors at
       1.62 V leave about 0.25 V to each two-device output stack at full scale, so the
       sources keep 15 to 36 mV and the sinks 30 to 59 mV at ss_cold and ff_cold outside
       HOLD. Just after HOLD rises, the ADC's kick takes MIP to -36 mV and MKN to 9 mV at
       ff_cold. The kick pulls the outputs 0.3 to 0.5 V, and the pair steers more than a
       sink's 315 uA into one folding node. Sinks that carry the whole tail would cost about
       0.4 mA (failure note "Integrator: summing-node error and hold settling after run H").
     - doc/operating_points.md (``make oppoint``, schematic); inl at every corner
   * - R13
     - A1's folding sinks kept 37 to 53 mV (16 to 28 mV at the RST edge), its mirror loads 14
       to 57 mV, and the loads entered triode just after RST rose.
     - degrades gain and mismatch tolerance
     - Folding-sink resistors from 17 to 26 units with a 2-unit VSC replica, the mirror at
       30/0.5 with 90/0.35 cascodes, MN2 at 24/0.8 and the second stage near 190 uA. Over
       PRE from 0.45 to 0.63 V and through the RST fall every device keeps at least 105 mV.
       At the RST rise, closing Cr's switch shared the held charge between Cf and Cr at
       once, so Cr is now switched at IN and its free plate is held near VREF between
       resets, the mirror cascodes are 180/0.35 and their bias was retuned. The join now
       moves IN by under 1 mV. What pulls PRE back after the rise is mostly A2's start-up,
       whose sink and source turn on at different times and for a few nanoseconds drive IN
       alone at up to twice a tail current. A2's tails went from 20 to 10 uA, which also
       raised the reset loop's worst margin from 49.2 to 52.6 deg and took about 6.6 uA off
       the frame's mean current. Open: MP1 and MP2 keep 95 and 92 mV at ss_cold and MP1
       78 mV at ff_cold; ss_hot is met (MP3 101 mV). A cascode bias a quarter of the way
       from the lvt replica to a regular-Vt diode met 100 mV at every locked corner but made
       the inject bench's operating point at ss_cold stall in ngspice's transient fallback,
       and was not kept. A2's own diodes read -36 to -40 mV 2 ns after the rise, while all of
       A2 is still off and carries no current; its output starts 10 to 18 ns after the rise,
       and the restore ends well within the reset (injection row). At the crossings fs_hot
       and ff_hot_lv the mirror and its cascode do not both fit. All stand in the open items.
     - scratch transients of the oppoint deck through the reset (schematic); injection and
       preamp_pm at every corner
   * - R14
     - The CMFB sense pairs carried no current at full scale at ff_cold, and the output common
       mode was still moving 17 mV in the last 12.5 ns before HOLD fell.
     - degrades function, INL and pedestal at ff_cold
     - Resistive averaging of the outputs, linear over any swing, compared with the VDD/2
       divider by a small pair that injects current at the top-source drains only. cmfb_loop
       runs 0, 0.4 and 0.65 V of differential output in the integrate and hold states. Open:
       in the last 12.5 ns of HOLD the common mode still moves by -2.25 mV at tt against
       1 mV (-0.39, +0.88 and +0.19 mV at ss_cold, ss_hot and ff_cold). Most of it at tt is
       the sinks' gate line VBNS, which the kick pulls up through the sinks' gate-drain
       capacitance and which recovers slowly. Decoupling it helps at tt only and costs
       headroom at the kick, and a stiffer replica made it worse (same failure note).
     - cmfb_pm at every corner, on the extracted integrator alone too
   * - R15
     - The summing nodes sat 15 to 22 mV apart in the signal window, 5 to 7 % of the 320 mV
       input, so the gain followed the OTA's gm.
     - degrades gain and INL
     - Ra and Rb of about 79 kOhm in four segments, each Cint two 0.24 pF MIM units, no
       compensation capacitor across the outputs, a 520 uA tail and a 480/0.35 input pair.
       The error is now 1.02 to 1.19 % against 1 % (1.11 % at tt, 1.02 at ss_cold, 1.11 at
       ss_hot, 1.19 at ff_cold), open. It falls with the OTA's bandwidth, and every route
       tried that widens it (a cascode under the input pair, the common mode sensed by
       capacitors alone, a smaller load) costs 1 to 4 e- of noise at ss_hot, where 0.6 e- of
       margin is left, or loop margin. More tail current is noise-neutral but buys about
       0.011 points per 10 uA, and the supply row leaves 28 uA (same failure note).
     - linearity and noise at every corner; supply_current
   * - R16
     - The bench's ADC switch, a transmission gate of unequal devices, put 0.3 to 0.6 % of full
       scale of signal-dependent charge into the held value.
     - falsifies gain, INL and pedestal
     - The harness models the ADC as bottom-plate sampling on 2 pF MIM per side, the
       bottom-plate switch opening about 1 ns before the top-plate switches, through three kit
       delay cells. The frame, linearity and pedestal benches print the output difference just
       before HOLD falls (``direct_``) beside the sampled value. The sample is read the way a
       flip-around stage reads it: a behavioural transconductor of the ADC drives each top
       plate until its bottom plate is back at VDD/2. Both plates return to VDD/2 during XFER,
       so that no sample carries charge into the next HOLD edge. The earlier read from the
       floating bottom plates, with a single delay cell that gave only 0.4 ns, put 0.318 % FS
       of nonlinearity into the sample at ff_cold (CI run of 6cc12e3); the flip-around read
       gives 0.012 % sampled against 0.022 % on the output, and 24.49 against 24.49 uV/e-
       (linearity bench at ff_cold, extracted integrator, run H of commit 4de43ba). The read
       amplifier is held at VDD/2 until 50 ns, because at the operating point its open loop
       pulled the channel's outputs above VDD (failure note "Benches: the ADC model's read
       amplifier pulled the channel's outputs above VDD").
     - frame, linearity and pedestal
   * - R17
     - The follower's isolated p-well needs a deep n-well, whose junctions load PRE, and the
       schematic had neither.
     - understates PRE's load
     - The kit's p-well to deep n-well (182 um2) and deep n-well to substrate (342 um2)
       diodes were put into the preamp schematic. The kit's p-well junction puts a few
       picoohms in series on an internal node, which stalled every channel transient when
       tied to PRE, and a copy of it driven through controlled sources slowed the channel
       benches 2.5 times with the extracted integrator. PRE's load is therefore the
       junction's capacitance, 63 fF to VDD, taken from the kit diode at 1.2 V of reverse
       bias, and the deep n-well junction is likewise 58 fF between the supplies. Open: the
       kit's diodes themselves.
     - preamp_pm at 0.5, 1 and 1.5 pF at every corner
   * - R18
     - The loop benches fed IBIAS from ideal 10 uA sources and loaded PRE with resistors.
     - hides margin
     - Every loop bench takes IBIAS from the bias cell and loads each block with its real next
       stage. The integrator's loop benches drive PRE and INV from VREF through 100 Ohm, at
       least the preamp's and S2D's own output impedance up to 10 MHz, because their offset
       rails the integrator through the bench's 1 TOhm resistors.
     - the five loop benches at every corner
   * - R19
     - Two measurement tests could not fail: no INL test put the worst point above the
       endpoint line, and the window weight was checked at a null within an absolute
       tolerance.
     - a wrong INL sign or weighting would pass
     - A bow of each sign, a worst point on either side of the line, and the weight checked
       at three frequencies of known non-zero value with no absolute tolerance.
     - the unit tests
   * - R20
     - The plan's model fit drove the integrator with a DC input over both windows, which the
       crossed steering cancels.
     - blocks model_gain
     - The integrator's block run sits at the reset level in PHIR and steps in the gap; the
       gain is g_pre (1 - g_s2d) g_int. The model bench (siskin/model.py) fits the chain
       from the three block runs and compares the model with a transistor frame.
     - model_gain at every corner
   * - R21
     - The fault meant to move the model was aimed where the model bench never runs.
     - the faults check cannot pass
     - The model's fault is a slip that only the assembled channel shows, aimed at
       model_gain: the S2D's Miller capacitor thirty times too large, so INV is still
       settling when PHIS opens while its settled transfer is unchanged. Ten times was too
       little to move the channel's gain (0.02 % at tt).
     - faults (s2d_slow_compensation)
   * - R22
     - The plan's frame table disagreed with the built sequencer.
     - plan and circuit disagreed
     - The frame as built (RST 12.5 to 87.5 ns, HOLD 12.5 to 62.5 ns, CLR 75 to 87.5 ns) is
       what the sequencer test and the self-checking bench around the model check.
     - the sequencer bench
   * - W1
     - With EN low for a while and the clock running, the channel presented wrong held
       results for several frames after EN rose, because A1's bias filter and cascode bias
       lines took about 3 us to settle, and it drew 0.26 mA while EN was low.
     - wrong results after every enable
     - The sequencer keeps RST and CLR high for a wake-up count of 128 cycles after EN and
       holds HOLD low until the second frame, and A1's bias filter bypass is an nfet that
       conducts well at 1.62 V. The integrator no longer draws current from its own
       resistor dividers when IBIAS is off.
     - wakeup at every corner (wake_error_pct, idd_off_ua); the sequencer test
   * - X1
     - Fast transistors and passives at 1.62 V: 3.05 % FS nonlinearity at 85 C, as the output
       stacks ran out of headroom.
     - blocks INL
     - Cascode biases from poly alone, a stacked sink reference, wider top devices, shorter
       sinks.
     - inl_fast_low_supply
   * - X2
     - Fast transistors at 85 C: 127.7 e- noise estimate, as A1's input device lost its
       headroom and bias-line noise reached the output.
     - blocks noise
     - Folding nodes a regular-Vt step above the sinks, not at twice their drop.
     - noise_fast_hot

The gain row
------------

The charge gain is (T / (R Cint)) * 2 / Cf with no trim, so it follows the kit's passive
corners directly. R, Cint and Cf all move the same way, so the gain factor against tt came to
about 0.71 at ss_cold, 0.67 at ss_hot and 1.55 at ff_cold, against 0.85 to 1.15 for the row.
Each candidate passive was measured alone in a scratch deck with the kit's corner files, as
its shift against tt at 27 C:

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold
     - ss_hot
     - ff_cold
   * - res_high_po, W = 0.35 um
     - +7.1 %
     - +13.7 %
     - -14.2 %
   * - res_high_po, W = 1 um
     - +9.4 %
     - +16.3 %
     - -16.2 %
   * - res_high_po, W = 2 um
     - +10.0 %
     - +17.0 %
     - -16.7 %
   * - res_generic_po
     - +11.5 %
     - +24.5 %
     - -19.4 %
   * - MIM, 11 um
     - +13.4 %
     - +13.4 %
     - -12.5 %
   * - cap_vpp
     - +23.1 %
     - +23.1 %
     - -22.4 %

The kit widens poly by 11 nm at ss and narrows it at ff, which works against the sheet shift,
so the narrowest resistor moves least. res_xhigh_po looks flat with temperature in ngspice only
because its temperature coefficient is ignored there; its model card gives about -2.5e-3/K.
No capacitor moves less than the MIM, and nothing in the kit moves the other way.

Three attempts were made (frame bench, schematic, with the ADC model of that time).

1. The first cut, with Cf as one 5 um MIM unit: 16.11 uV/e- at tt, 11.23 at ss_cold, 10.54 at
   ss_hot and 25.53 at ff_cold (linearity bench).
2. Cf built from four 9.93 um units in series, which cuts the edge term: 15.61 uV/e- at tt,
   11.07 at ss_cold, 10.35 at ss_hot and 24.41 at ff_cold.
3. Ra and Rb as four 0.35 um wide segments, with Cint re-centred to 10.62 um units: 16.75
   uV/e- at tt, 12.12 at ss_cold, 11.34 at ss_hot and 25.59 at ff_cold. The corner factor
   improves by about 2 % at each end, and this design is kept. On the extracted integrator
   the typical gain is 16.12 uV/e- on the sampled value (frame bench, tt).

What remains is the sheet resistance, its temperature coefficient and the MIM area term,
which no choice of device inside the specified blocks can cancel, because all three parts of
the gain move together. Closing the row needs windows timed from an on-chip RC of the same
devices, or a trim, which lie outside the specified blocks.
