# siskin-cds

siskin-cds is one readout channel of a soft-x-ray CCD readout chip in SKY130, built with 1.8 V devices for a 1.62 to 1.98 V supply and -40 to 85 C. It takes a charge packet of 0 to 50 ke- straight off a bufferless CCD floating diffusion and holds a differential voltage of 16 uV/e- for a later 12-bit ADC. The signal processing is continuous-time dual-slope correlated double sampling: a gated integrator ramps one way on the reset level and the other way on the signal level for two equal 100 ns windows, so no sampled kT/C is left and a pedestal common to both levels cancels.

```
              VRST                            VREF
               |                               |
  IN --+--[reset_amp A2]<--+                   |
       |    (RST only)     |                   |
       +--[preamp A1]------+-- PRE --+---------|-----Ra--[steer]--+ SUMP --[OTA, CMFB, Cint]-- OUTP
       |   Cf, Cr in RST   |         |         |        [ park ]  | SUMN                      OUTN
       +-------------------+         +--[s2d, -1]-- INV --Rb------+
  CLK, EN --[sequencer]-- RST CLR PHIR PHIS HOLD XFER        bias: beta multiplier, start-up, mirrors
```

The channel runs at 2.5 MHz from a 40 MHz clock in a 16-cycle frame: reset with the previous result held for the ADC (cycles 0 to 3), reset-level window (4 to 7), charge transfer and settling (8 to 11) and signal-level window (12 to 15). The held output is (T / (R Cint)) * 2 Q / Cf, with T = 100 ns, R Cint = 40 ns (about 79 kOhm and 0.5 pF) and Cf = 50 fF.

## Results

Every figure below comes from one run, F: `bash .ci/run` in a clean clone of commit 6cc12e3 on 2026-12-20, which ran the unit tests, the Icarus sequencer test and `signoff run` on both configurations in 42 minutes on 8 cores. The integrator is simulated as its extracted layout and every other cell as its schematic, with the sequencer as sky130_fd_sc_hd transistor netlists in every channel bench. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C). The noise is an estimate from .noise weighted by the dual-slope windows, not a transient measurement. The tree committed with this table differs from 6cc12e3 only in signoff/pending and the documents.

| Row | Limit | Typical (tt) | Worst | Worst at | Margin | Status |
|---|---|---|---|---|---|---|
| Charge gain, frame at typical | 13.6 to 18.4 uV/e- | 16.03 | 16.03 | tt | 2.37 | met |
| Held full scale for 50 ke- | 0.45 to 1.45 V | 0.801 | 0.549 | ss_hot | 0.099 | met |
| Supply current, frame mean | at most 2.6 mA | 2.579 | 2.579 | tt | 0.021 | met |
| Charge gain, 11 steps | 13.6 to 18.4 uV/e- | 16.02 | 24.41 | ff_cold | -6.01 | missed at ss_cold (11.65), ss_hot (10.97) and ff_cold |
| Integral nonlinearity | at most 0.25 % FS | 0.126 | 0.318 | ff_cold | -0.068 | missed at ff_cold on the sampled value (0.018 % on the output) |
| Input-referred noise (estimate) | at most 120 e- rms | 97.6 | 119.4 | ss_hot | 0.6 | met |
| 200 ke- injection, residual at end of reset | at most 0.1 % FS | 0.0036 | 0.0116 | ss_hot | 0.088 | met |
| 20 mV pedestal, output shift | at most 0.1 % FS | 0.035 | 0.045 | ss_cold | 0.055 | met |
| 20 mV pedestal over 8 mismatch samples | at most 0.1 % FS | | 0.040 | tt, sample 7 | 0.060 | met |
| Preamp phase margin (RST low and high, 0.5 to 1.5 pF) | at least 55 deg | 61.3 | 57.8 | ss_hot, 0.5 pF | 2.8 | met |
| Reset loop phase margin (0.5 to 1.5 pF) | at least 45 deg | 53.4 | 49.2 | ff_cold, 1.5 pF | 4.2 | met |
| CMFB phase margin (integrate, clear, hold) | at least 55 deg | 84.1 | 83.7 | ff_cold | 28.7 | met |
| S2D phase margin | at least 45 deg | 67.5 | 62.7 | ff_cold | 17.7 | met |
| Integrator phase margin | at least 45 deg | 57.6 | 53.0 | ss_cold | 8.0 | met |
| Bias current 1 us after a 10 us ramp | at least 1 uA | 10.06 | 7.00 | ss_cold | 6.0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 | 0 | | 0 | met |
| CMFB phase margin, extracted integrator alone | at least 55 deg | 84.1 | 83.6 | ff_cold | 28.6 | met |
| Planted faults (A1's Miller switch inverted; a via left out of a Cint unit) | caught | | | | | caught by preamp_pm and by LVS |

The gain row misses at the three passive corners, because the gain follows (T / (R Cint)) * 2 / Cf with no trim and the kit moves the poly resistors and the MIM capacitors together; doc/design_review.rst gives the three attempts and the analysis. The nonlinearity row misses at ff_cold on the ADC's sampled value only: the bench reads the sample from floating bottom plates whose switch junctions follow the voltage, and the output difference itself is within 0.018 % FS. In run F, CI failed on that row and on the pedestal row's entry in the open items, which the pedestal no longer needed; the committed list carries the nonlinearity row and drops the pedestal's. The model, the sequencer's self-checking bench and its flow are not built yet. These rows, the design-review targets still short and the parts not built stand in signoff/pending. The stretch rows (noise 70 e-, nonlinearity 0.1 %) gate nothing.

## Blocks

| Cell | Source | What it is |
|---|---|---|
| preamp | xschem/preamp.sch | A1: two-stage Miller charge amplifier, pfet_01v8_lvt folded-cascode input, Ahuja compensation, NMOS follower with its body in an isolated p-well; Cf of 50 fF as four MIM units in series, and in reset Cr of 0.45 pF with extra compensation |
| reset_amp | xschem/reset_amp.sch | A2: symmetrical OTA near 100 uS, on only while RST is high, restoring PRE to VRST through IN |
| s2d | xschem/s2d.sch | unity-gain inverting two-stage amplifier about VREF with res_high_po resistors |
| integrator | xschem/integrator.sch, layout/integrator.tcl | fully differential folded-cascode OTA with resistive-averaging CMFB, Ra and Rb of about 79 kOhm as four 0.35 um wide segments, Cint of about 0.49 pF per side as two 10.62 um MIM units, steering, park and clear switches and their drivers; drawn in Magic |
| bias | xschem/bias.sch | beta multiplier with start-up, four 10 uA PMOS outputs, off while EN is low |
| sequencer | rtl/sequencer.sv | 16-cycle frame counter with a wake-up count, synthesised to sky130_fd_sc_hd cells and simulated as the kit's transistor netlists |
| channel | spice/channel.spice | the top, wiring the cells together |

Every cell is a wired xschem schematic with a symbol beside it. The netlists are built from the xschem sources (`make netlists`), the sequencer's cell netlist by Yosys (`make sequencer`) and the integrator's layout by Magic (`make layout`).

## Layout

The integrator is the drawn core. layout/integrator.tcl places the kit's device generators and wires them on named tracks, symmetric about a vertical centre line: a common-centroid input quad with dummies, Ra and Rb interleaved with dummy strips, the four Cint units in a 2 x 2 common-centroid array inside a ring of dummy units, mirrored switches, and the drivers and bias behind a substrate ring at the bottom edge. It measures 135 x 444 um (60,025 um2). Its own configuration, signoff/integrator.toml, passes DRC in both decks, LVS and capacitance extraction, and holds the CMFB row on the extracted cell alone. doc/integrator_layout.md describes the floorplan.

![Integrator layout](doc/integrator_layout.png)

The extracted wiring puts about 22 fF of MIM fringe across each Cint. The Cint units are sized with it counted, so the extracted channel gives 16.03 uV/e- at tt on the sampled value (frame bench, run F).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | analog in | CCD floating diffusion, through the detector capacitance |
| VREF | analog in | A1's reference, the S2D's reference and the park level, 0.45 V; it must follow VDD at power-up |
| VRST | analog in | level that A2 restores PRE to, equal to VREF in normal use |
| EN | digital in | enables the bias and releases the sequencer; low holds the channel in reset |
| CLK | digital in | 40 MHz frame clock |
| OUTP, OUTN | analog out | held differential output, common mode VDD/2 |
| HOLD | digital out | high while the output is held for the ADC |
| XFER | digital out | one-cycle strobe for the CCD charge transfer |

## Enable and wake-up

While EN is low the bias is off and the sequencer holds RST and CLR high. When EN rises with the clock running, the sequencer keeps the preamp in reset, with its bias filter bypassed, and the integrator cleared for a wake-up count of 128 cycles (3.2 us), and HOLD first rises in the second frame after that, so the ADC never samples a frame that started before the channel settled. The first valid sample is taken 3.69 us after EN rises. The wakeup bench measures the first held result against a settled frame and the current with EN low and the clock running:

| Figure | tt | ss_cold |
|---|---|---|
| EN rise to the first valid sample | 3.69 us | 3.69 us |
| First held result against the third, settled one | 0.071 % FS | 0.012 % FS |
| Supply current with EN low and the clock running | 17.9 uA | 14.8 uA |

From `signoff sim signoff/channel.toml wakeup` at tt and ss_cold, extracted integrator, on the tree of commit 44d3110. The wakeup bench has no row, so CI does not run it, and it was not rerun after the preamp, S2D, integrator and ADC-model changes that followed; the other two corners were not run.

## Running it

The project needs the tools of this machine's chip image: ngspice, xschem, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog, the sky130A kit under PDK_ROOT, and `signoff`, the sign-off command. `signoff run` ends with a verdict line, and only SIGNOFF PASS is signed off. While rows of the specification are open, it ends with SIGNOFF OPEN and prints the open items of signoff/pending.

Set up, then run the main job, the frame bench at typical:

```
make all
signoff sim signoff/channel.toml frame --corner tt
```

The tests (unit tests of the measurements, the sequencer test in Icarus, then the whole sign-off of both configurations) run with `make test`, and CI runs `bash .ci/run`, which installs what is missing first. The frame bench takes about 10 to 14 minutes at one corner on a loaded machine and the linearity bench about 20, because the sequencer clocks through its wake-up count in every channel bench and each clock edge costs the whole netlist a few seconds. `make oppoint` writes the operating-point margins at ss_cold and ff_cold to doc/operating_points.md (run on the committed tree), and `make crossed` runs each block's shortest bench at the crossed corners (doc/crossed_corners.md). Neither runs in CI.

## Measurements

The gain and nonlinearity come from the ADC's sampled values, by siskin/linearity.py: the gain is the endpoint slope and the nonlinearity the largest distance from the endpoint line, in percent of the endpoint span. The harness models the ADC's input as bottom-plate sampling on 2 pF MIM per side, with the bottom-plate switch opening about 1 ns before the top-plate switches, and reads the sampled charge after HOLD falls. The benches also print the output difference just before HOLD falls with a direct_ prefix, so the channel's own error can be told from the sampling network's. The noise is an estimate from .noise, because ngspice has no periodic noise analysis. siskin/noise.py weights the integrated part of the output, referred to the detector source, by the dual-slope window |W(f)|^2 = (2 sin(pi f T) sin(pi f (T + Tgap)) / (pi f))^2, and adds the summing-node noise once, as it is sampled at the hold, and the clear's kT/C. siskin/oppoint.py reads the saturation margins from ngspice's device snapshots.

## Documents

- doc/design_review.rst: the faults found in the plan and in the first channel, their fixes and the runs that cover them, and the analysis of the gain row.
- doc/crossed_corners.md: each block's shortest bench at the crossed corners.
- doc/operating_points.md: the smallest vds - vdsat of every signal-path transistor at ss_cold and ff_cold, written by `make oppoint`.
- doc/integrator_layout.md: the integrator's floorplan, wiring and checks.
- doc/failures/: a short note for each design failure met on the way, with its cause and fix.
