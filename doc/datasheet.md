# siskin-cds readout channel

siskin-cds is one readout channel for a soft-x-ray CCD, built in SKY130 with 1.8 V devices. It takes a charge packet of 0 to 50 ke- straight off a bufferless floating diffusion and holds a differential voltage of 16 uV/e- for a 12-bit ADC. The channel does its correlated double sampling in continuous time. A gated integrator ramps one way on the reset level and the other way on the signal level, for two equal 100 ns windows, so no sampled kT/C is left on the result and a pedestal common to both levels cancels.

The channel runs from a 40 MHz clock in a 16-cycle frame of 400 ns, so one channel reads 2.5 Mpixel/s. It draws 2.58 mA from 1.8 V at the typical corner.

## Block diagram

```
            VRST                                VREF
             |                                   |
      +--[A2 reset amp]<--+                      |
      |   (on in RST)     |                      |
 IN --+-----[A1 preamp]---+-- PRE --+-- Ra --[steering]-- SUMP --+
      |  Cf (+ Cr in RST) |         |        [park, clear]       +--[OTA, CMFB, 2 Cint]-- OUTP, OUTN
      +-------------------+         +--[S2D]-- INV -- Rb -- SUMN +

 CLK, EN --[sequencer]-- RST CLR PHIR PHIS HOLD XFER      EN --[bias]-- 10 uA to each block
```

A1 is a two-stage Miller charge amplifier with a folded-cascode lvt input pair and Cf of 50 fF, so PRE steps by Q / Cf. A2 is a symmetrical OTA that is powered only while RST is high and pulls PRE back to VRST through IN. The S2D inverts PRE about VREF with unity gain and gives INV. During PHIR the integrator takes Ra from PRE to SUMP and Rb from INV to SUMN, and during PHIS the steering crosses them, so the reset level and the signal level are integrated with opposite signs. The held result is

    V_held = (T / (R Cint)) * 2 Q / Cf

with T = 100 ns, R Cint = 40 ns (Ra and Rb about 79 kOhm, each Cint about 0.49 pF with its fringe) and Cf = 50 fF. For 50 ke- (8.01 fC) this gives 0.801 V.

The dual slope removes what reaches the steering alike in both windows, such as a pedestal or an offset ahead of the steering, but not the integrator OTA's own input offset. That offset sits after the steering, so both windows integrate it with the same sign, and it reaches the held result about 2T / (R Cint) = 5 times larger. The held value for an empty packet is therefore not zero and varies with mismatch: 0.2 mV at tt, and -33.7 to +10.2 mV over 8 mismatch samples at tt (-4.2 to +1.3 % of the 0.8 V full scale, standard deviation 13.3 mV; run LP: `signoff sim signoff/channel.toml pedestal --corner tt --samples 8 --at packet=0` on the tree of commit fab9353, schematic cells with the extracted integrator, read at its held_level measure). The ADC's range must take it.

Every cell is an xschem schematic and the integrator is also drawn in Magic. The pictures of the schematics are at the end of this sheet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | analog in | CCD floating diffusion, through the detector capacitance |
| VREF | analog in | 0.45 V reference of A1, of the S2D and of the park level. It must follow VDD at power-up |
| VRST | analog in | level that A2 restores PRE to, equal to VREF in normal use |
| EN | digital in | enables the bias and releases the sequencer. Low holds the channel in reset |
| CLK | digital in | 40 MHz clock |
| OUTP, OUTN | analog out | differential result, common mode VDD/2, valid while HOLD is high |
| HOLD | digital out | high while the result is held for the ADC |
| XFER | digital out | one-cycle strobe for the CCD charge transfer |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock | | 40 | | MHz |
| VREF, VRST | | 0.45 | | V |
| Detector capacitance at IN | 0.5 | 1 | 1.5 | pF |
| Charge per frame | 0 | | 50 | ke- |
| ADC sampling capacitance, each output | | 2 | | pF |

The loops were checked with 0.5 to 1.5 pF at IN, and the frame benches use 1 pF behind 50 Ohm with 2 ns edges. The noise figures hold for 1 pF at IN, the detector of the specification's bench. The estimate grows with the detector capacitance: at 1.5 pF it is 123.7 e- at tt and 147.5 e- at ss_hot, above the 120 e- limit, and at 0.5 pF 70.3 e- at tt and 88.9 e- at ss_hot (run LN: `signoff sim signoff/channel.toml noise --at cdet=0.5p,1.5p` at the four corners on the tree of commit fab9353, schematic cells with the extracted integrator). siskin/noise.py turns source volts into charge with the bench's 1 pF, so the figures it printed in run LN were multiplied by the detector capacitance over 1 pF. The ADC is expected to sample bottom-plate style while HOLD is high, with its bottom-plate switch opening first.

The specification's ranges also allow corners that the locked ones do not pair: slow transistors with fast passives at 1.62 V and -40 C, fast transistors at 1.62 V and 85 C, the passives against typical transistors, and the sf and fs processes. doc/crossed_corners.md runs each block's shortest bench, the frame and the 11-step transfer at ten such crossings (run NC, schematic). Every loop margin and start-up current holds its row there. The untrimmed gain spans 11.45 to 27.05 uV/e- and the held full scale 0.573 to 1.353 V, within the function row's 0.45 to 1.45 V. The supply current spans 1.87 to 3.17 mA, the highest with low resistors at tt. The nonlinearity is highest with slow transistors and fast passives at 1.62 V and -40 C, where the swing is widest on the least supply: 0.155 % FS with the integrator extracted (run NX) and 0.248 % FS on the schematic.

## Frame timing

The sequencer counts 16 cycles from the rising clock edge that opens cycle 0. PHIR, PHIS and XFER change on rising edges and RST and HOLD on falling edges, so RST, HOLD and CLR change half a cycle away from any window edge. Times are from the start of cycle 0.

| Signal | Rises | Falls | Clock edge | Purpose |
|---|---|---|---|---|
| HOLD | 12.5 ns | 62.5 ns | falling | previous result held for the ADC |
| RST | 12.5 ns | 87.5 ns | falling | A1 reset, A2 on, Cr switched in |
| CLR | 75 ns | 87.5 ns | rising, then falling | integrator capacitors cleared |
| PHIR | 100 ns | 200 ns | rising | reset-level window (cycles 4 to 7) |
| XFER | 200 ns | 225 ns | rising | CCD charge transfer (cycle 8) |
| PHIS | 300 ns | 400 ns | rising | signal-level window (cycles 12 to 15) |

The result of a frame is on OUTP and OUTN from the end of PHIS until CLR, and the ADC takes it while HOLD is high in the next frame. HOLD does not rise in the first frame after the wake-up count, which has no valid result.

![Frame waveforms](frame_waveforms.png)

The figure shows a frame that receives 50 ke- in cycle 8, followed by the next frame's hold. PRE steps by about 160 mV when the packet arrives and INV mirrors it about VREF. The outputs stay flat through PHIR, because both inputs sit at the reset level, and ramp apart through PHIS. When HOLD rises, the ADC's 2 pF capacitors pull both outputs for about 15 ns, and they settle again well before HOLD falls. It was drawn by scripts/plot_frame.py from a scratch copy of the frame bench at tt (1.8 V, 27 C) with more nodes saved, because the bench saves only what it measures. The run was made on commit bf757bb, an earlier tree with the ADC model's earlier read and the reset amplifier's earlier 20 uA tails, with the schematic cells and the extracted integrator. `signoff sim signoff/channel.toml frame --corner tt` on that tree gave 16.03 uV/e-, 0.801 V and 2.579 mA, against 16.08 uV/e-, 0.804 V and 2.566 mA in run L.

## Enable and wake-up

While EN is low the bias is off, the sequencer holds RST and CLR high and the channel draws 17.9 uA at tt with the clock running (15.0 to 21.6 uA at the other corners of the results table, 25.5 uA at fast transistors, 85 C and 1.98 V). These figures are lower bounds: the sequencer's cells were simulated as the kit's standard-cell transistor netlists without their layout parasitics, which add to this clock-driven current. When EN rises with the clock running, the sequencer keeps A1 in reset, with its bias filter bypassed, and the integrator cleared for a wake-up count of 128 cycles (3.2 us). HOLD first rises in the second frame after that, so the ADC never samples a frame that began during the count. At the four corners of the results table that first held result still carries up to 0.085 % FS of wake-up residue (tt), about three steps of a 12-bit ADC. The residue is larger at fast transistors and 85 C: 0.140 % FS at 1.62 V and 0.123 % FS at 1.98 V, about six and five steps. A system that needs every sample to that accuracy discards the first one. The first valid sample is taken 3.69 us after EN rises. The figures are in the results table under runs LW and LH.

## Results

Every figure in this table comes from run L, `bash .ci/run` in a clean clone of commit 40e6b63 on 2026-12-22, unless the Run column names another. Each channel transient in it starts from ngspice's transient operating point of the channel with EN low (failure note "Benches: the disabled channel's operating point"). In run L every cell but the integrator was simulated as its schematic and the integrator as its extracted layout, with the sequencer as the kit's standard-cell transistor netlists. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C). Margins are to the nearer limit, and a negative margin is a miss. The row "Integral nonlinearity, fast transistors at 1.62 V" is our own. It holds the specification's limit at ff_cold's process and passives with a 1.62 V supply at -40 and 85 C, where the untrimmed gain makes the output swing widest on the least supply. The row "Input-referred noise, 1 pF at IN, fast transistors at 85 C" is our own too. It holds the noise limit at ff_cold's process and passives at 85 C, where the bias current, and with it A1's need for headroom, is highest (failure note "Preamp: noise at fast transistors and 85 C"). The row "S2D phase margin, fast transistors at 85 C" is our own as well. It runs s2d_loop at ff_cold's process and passives at 85 C, where the lvt input pair's thresholds are lowest; the bench prints no margin when the S2D's output sits more than 20 mV off VREF, as an earlier S2D's did there (failure note "S2D design failures"). It was added after run L, and its figures come from run N, `bash .ci/run` in a clean clone of commit 4930426 on 2026-12-22, which gave every other figure of the table as run L did.

In the Source column, "S+X" stands for schematic cells with the extracted integrator, "X" for the extracted integrator alone, "M" for the real-number model against S+X, "RTL" for the sequencer's SystemVerilog in Icarus and "flow" for the sequencer's OpenROAD run.

| Row | Limit | Typical (tt) | Worst | Worst at | Margin | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| Charge gain, frame at typical | 13.6 to 18.4 uV/e- | 16.08 | 16.08 | tt | 2.32 | S+X, frame | L | met |
| Held full scale for 50 ke- | 0.45 to 1.45 V | 0.804 | 0.549 | ss_hot | 0.099 | S+X, frame | L | met |
| Supply current, frame mean | at most 2.6 mA | 2.566 | 2.566 | tt | 0.034 | S+X, frame | L | met |
| Charge gain, 11 steps | 13.6 to 18.4 uV/e- | 16.07 | 24.40 | ff_cold | -6.00 | S+X, linearity | L | missed at ss_cold (11.68), ss_hot (10.98) and ff_cold |
| Integral nonlinearity | at most 0.25 % FS | 0.010 | 0.050 | ss_cold | 0.200 | S+X, linearity | L | met |
| Integral nonlinearity, stretch | at most 0.1 % FS | 0.010 | 0.050 | ss_cold | 0.050 | S+X, linearity | L | met, gates nothing |
| Integral nonlinearity, fast transistors at 1.62 V | at most 0.25 % FS |  | 0.204 | ff_cold's process and passives, 1.62 V, 85 C (-40 C 0.078) | 0.046 | S+X, linearity | L | met |
| Input-referred noise (estimate), 1 pF at IN | at most 120 e- rms | 96.2 | 117.2 | ss_hot | 2.8 | S+X, noise | L | met |
| Input-referred noise, 1 pF at IN, fast transistors at 85 C | at most 120 e- rms |  | 114.6 | ff_cold's process and passives, 85 C, 1.62 V (1.98 V 111.0) | 5.4 | S+X, noise | L | met |
| Input-referred noise, stretch, 1 pF at IN | at most 70 e- rms | 96.2 | 117.2 | ss_hot | -47.2 | S+X, noise | L | missed, gates nothing |
| 200 ke- injection, residual at end of reset | at most 0.1 % FS | 0.0075 | 0.0254 | ss_hot | 0.075 | S+X, inject | L | met |
| 20 mV pedestal, output shift | at most 0.1 % FS | 0.051 | 0.056 | ff_cold | 0.044 | S+X, pedestal | L | met |
| 20 mV pedestal over 8 mismatch samples | at most 0.1 % FS | | 0.058 | tt, sample 7 | 0.042 | S+X, pedestal | L | met |
| Preamp phase margin (RST low, and RST high with A2 held off, 0.5 to 1.5 pF) | at least 55 deg | 60.9 | 57.2 | ss_hot, 0.5 pF | 2.2 | S+X, preamp_loop | L | met |
| Reset loop phase margin (0.5 to 1.5 pF) | at least 45 deg | 56.8 | 52.7 | ff_cold, 1.5 pF | 7.7 | S+X, reset_loop | L | met |
| CMFB phase margin (integrate, clear, hold) | at least 55 deg | 76.4 | 72.9 | ss_cold | 17.9 | S+X, cmfb_loop | L | met |
| CMFB phase margin, integrator alone | at least 55 deg | 76.4 | 75.0 | ff_cold | 20.0 | X, cmfb_loop | L | met |
| S2D phase margin | at least 45 deg | 67.5 | 62.7 | ff_cold | 17.7 | S+X, s2d_loop | L | met |
| S2D phase margin, fast transistors at 85 C | at least 45 deg |  | 64.4 | ff_cold's process and passives, 85 C, 1.62 V (1.98 V 64.8) | 19.4 | S+X, s2d_loop | N | met |
| Integrator phase margin | at least 45 deg | 62.1 | 59.0 | ss_cold | 14.0 | S+X, integrator_loop | L | met |
| Bias current 1 us after a 10 us supply ramp | at least 1 uA | 10.06 | 7.00 | ss_cold | 6.0 | S+X, startup | L | met |
| Model charge gain against the transistors | at most 2 % | 0.097 | 0.097 | tt | 1.90 | M, model | L | met |
| Sequencer bench, failed checks | at most 0 | 0 | 0 | | 0 | RTL, sequencer | L | met |
| Sequencer outputs unknown after reset | at most 0 | 0 | 0 | | 0 | RTL, sequencer | L | met |
| Flow: routing and DRC violations | at most 0 | 0 | 0 | | 0 | flow | L | met |
| Flow: setup slack, 5 % derate | at least 0 ns | | 5.007 | slow | 5.007 | flow | L | met |
| Flow: hold slack, 5 % derate | at least 0 ns | | 0.198 | fast | 0.198 | flow | L | met |
| Flow: timing derate, early and late | at least 5 % | | 5 | | 0 | flow | L | met |
| Planted faults | caught | | | | | S+X, X, RTL | L | all four caught |
| EN rise to the first valid sample | | 3.69 us | 3.69 us | every corner | | S+X, wakeup | LW | no row |
| First held result against a settled one | | 0.085 % FS | 0.085 % FS | tt (ss_cold 0.040, ss_hot 0.073, ff_cold 0.061) | | S+X, wakeup | LW | no row |
| First held result against a settled one, fast transistors at 85 C | | | 0.140 % FS | ff_cold's process and passives, 85 C, 1.62 V (1.98 V 0.123) | | S+X, wakeup | LH | no row |
| Supply current with EN low, clock running (lower bound: cells without layout parasitics) | | 17.9 uA | 21.6 uA | ff_cold (ss_cold and ss_hot 15.0) | | S+X, wakeup | LW | no row |
| Supply current with EN low, clock running, fast transistors at 85 C (lower bound: cells without layout parasitics) | | | 25.5 uA | ff_cold's process and passives, 85 C, 1.98 V (1.62 V 18.5) | | S+X, wakeup | LH | no row |

Run LW is `signoff sim signoff/channel.toml wakeup` at each corner on the tree of commit 40e6b63, and run LH is `signoff sim signoff/channel.toml wakeup --corner ff_cold --at temp=85 --at vdd=1.62,1.98` on the tree of commit fab9353, whose circuits and benches are those of 40e6b63; both simulate the schematic cells with the extracted integrator. The wakeup bench has no row, so CI does not run it. The planted faults are A1's extra Miller capacitor switched by the inverted reset (caught by preamp_pm, 40.6 deg at ss_hot and 0.5 pF in run L), the S2D's Miller capacitor thirty times too large (caught by model_gain, 2.5 to 7.3 % at the four corners in run L), a via left out between a Cint unit and its summing node (caught by the integrator's LVS) and PHIS opened a cycle late (caught by the sequencer bench, 28 failed checks in run L).

The noise is an estimate. ngspice has no periodic noise analysis, so the noise bench runs .noise with the channel frozen in its integrating state, and siskin/noise.py weights the integrated part by the dual-slope window |W(f)|^2 = (2 sin(pi f T) sin(pi f (T + Tgap)) / (pi f))^2 and adds the summing-node noise at the hold and the clear's kT/C once.

## Rows not met

One binding row is not met. It stands in the project's open items with its best figure and its three recorded attempts.

**Charge gain at the passive corners.** The gain is (T / (R Cint)) * 2 / Cf with no trim, and the kit moves the poly resistors and the MIM capacitors together, so the corner factor spans about 0.68 to 1.53 against the 0.85 to 1.15 that the row allows. Run L gives 16.07 uV/e- at tt, 11.68 at ss_cold, 10.98 at ss_hot and 24.40 at ff_cold, and 24.22 and 22.60 uV/e- at ff_cold's process and passives with 1.62 V at -40 and 85 C. Three attempts were recorded (the first cut, Cf as four MIM units in series, and Ra and Rb as 0.35 um wide segments), and the last one is kept. Closing the row needs windows timed from an on-chip RC of the same devices, or a trim, both outside the specified blocks. The analysis is in the design review, section "The gain row".

### Design targets still short

These are targets of the design review, not rows of the specification. They are listed so that a designer knows where the circuit is closest to its limits.

| Item | Target | Best figure | Source |
|---|---|---|---|
| Integrator sources and sinks outside HOLD | 100 mV vds - vdsat | sources 15 to 18 mV at ss_cold and 28 to 36 mV at ff_cold, sinks 30 to 39 and 43 to 59 mV, as the swing at fast transistors and 1.62 V leaves no more room | oppoint deck, schematic |
| Integrator headroom during the ADC's kick | 100 mV vds - vdsat | MIP -36 mV and MKN 9 mV at ff_cold just after HOLD rises, MKN 22 mV at ss_cold | oppoint deck, schematic |
| Output common mode in the last 12.5 ns of HOLD | 1 mV | -2.25 mV at tt; -0.39, +0.88 and +0.19 mV at ss_cold, ss_hot and ff_cold | scratch frame transient, schematic |
| Summing-node error at full scale | 1 % | 1.11 % tt, 1.02 % ss_cold, 1.11 % ss_hot, 1.19 % ff_cold | scratch frame transient, schematic |
| A1 headroom while A2 pulls PRE back | 100 mV | MP1 and MP2 95 and 92 mV at ss_cold, MP1 78 mV at ff_cold | oppoint transients, schematic |
| A1's mirror headroom at the RST rise, hot crossed corners | 100 mV | MP3 144 and 98 mV into triode at fs_hot and ff_hot_lv | oppoint deck, schematic |
| A1's mirror cascode at fast transistors and 85 C | 100 mV | MP3 93 and 99 mV into triode in the integrating state at 1.62 and 1.98 V, as MP1's VSG leaves about 46 mV for both devices | oppoint deck, schematic |
| A2's diodes 2 ns after RST rises | 100 mV | -36 to -40 mV while A2 is still off; its output conducts from 10 to 18 ns and the restore ends well within the reset | oppoint deck, schematic |
| Follower's p-well junction on PRE | the kit's diode | modelled by its capacitance (63 fF to VDD), because the kit diode's series node stalls the channel transients | preamp schematic |

## Curves

### Transfer and nonlinearity

![Model transfer](model_transfer.png)

![Model nonlinearity](model_inl.png)

The curves are the 101-step linearity sweep of the real-number model at the four corners, drawn by `make sweep` (siskin/sweep.py) from the model bench's block fits on schematic cells with the extracted integrator. The model's gain is within 0.1 % of the transistor channel's at every corner (model bench), so the curves show the channel's transfer as the model carries it. Its nonlinearity comes from a cubic fit of three block runs, so it is an estimate and not a transistor measurement. The model linearity sweep document gives the figures and the date of the run.

### Noise

![Noise weighting](noise_weighting.png)

The upper plot shows the noise of the integrated part of the output, referred to the detector source. The light line is the density from .noise, and the dark line is the same density scaled by the path's transfer against an ideal integrator, which is what the weighting integrates. The orange line is the dual-slope weight |W(f)|^2 / T^2. The weight peaks at 2.3 MHz and falls to zero at DC, which is how the correlated double sampling removes low-frequency noise and pedestals. The lower plot is the running total of the weighted integral, which reaches 96.7 e- rms, and with the 13.1 e- of the sampled part the total is 97.6 e- rms. The figure was drawn by scripts/plot_noise.py, with siskin/noise.py's own weighting, from `signoff sim signoff/channel.toml noise --corner tt` on commit bf757bb (schematic cells, extracted integrator), whose noise bench gives the same 97.6 e- as run H, against 96.2 e- at tt in run L on the present circuit. It is a .noise estimate, not a transient measurement.

### Layout

![Integrator layout](integrator_layout.png)

The integrator is drawn in Magic, 154 x 442 um, symmetric about its vertical centre line, and passes DRC, LVS and extraction in its own configuration. The picture is drawn by scripts/plot_layout.py from the GDS that `make layout` builds. The floorplan is described in the integrator layout document, section "Floorplan".

## Schematics

The pictures are drawn from the xschem sources by `make schematic-pictures` (scripts/plot_schematics.py).

![Preamp A1](schematic_preamp.png)

![Reset amplifier A2](schematic_reset_amp.png)

![Single-ended-to-differential converter](schematic_s2d.png)

![Integrator](schematic_integrator.png)

![Bias](schematic_bias.png)
