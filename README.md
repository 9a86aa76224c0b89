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

Every figure below but one row's comes from run L: `bash .ci/run` in a clean clone of commit 40e6b63 on 2026-12-22, which ran the unit tests, the Icarus sequencer benches and `signoff run` on both configurations in 80 minutes (4802 s) on 8 cores, with the four wakeup simulations and `make oppoint` sharing the machine for about 50 minutes of it, and ended in SIGNOFF OPEN for the channel, with only the gain row open, and SIGNOFF PASS for the integrator. The integrator is simulated as its extracted layout and every other cell as its schematic, with the sequencer as sky130_fd_sc_hd transistor netlists in every channel bench. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C). The noise is an estimate from .noise weighted by the dual-slope windows, not a transient measurement. Each channel transient starts from ngspice's transient operating point of the channel with EN low, which signoff notes as a fallback that may leave a node floating: with the bias off, some nodes have no DC path, and the wake-up count drives each of them before the first frame that a bench reads. The row "S2D phase margin, fast transistors at 85 C" was added after run L, and its figures come from run N: `bash .ci/run` in a clean clone of commit 4930426 on 2026-12-22, 73 minutes (4392 s) on 8 cores, alone on the machine, which ended in the same verdicts and gave every other figure of the table as run L did, since the circuits did not change. The tree committed with this table differs from 4930426 only in the documents. The datasheet carries the same table. In the Source column, "S+X" stands for schematic cells with the extracted integrator, "X" for the extracted integrator alone, "M" for the real-number model against S+X, "RTL" for the sequencer's SystemVerilog in Icarus and "flow" for the sequencer's OpenROAD run.

| Row | Limit | Typical (tt) | Worst | Worst at | Margin | Source | Status |
|---|---|---|---|---|---|---|---|
| Charge gain, frame at typical | 13.6 to 18.4 uV/e- | 16.08 | 16.08 | tt | 2.32 | S+X, frame | met |
| Held full scale for 50 ke- | 0.45 to 1.45 V | 0.804 | 0.549 | ss_hot | 0.099 | S+X, frame | met |
| Supply current, frame mean | at most 2.6 mA | 2.566 | 2.566 | tt | 0.034 | S+X, frame | met |
| Charge gain, 11 steps | 13.6 to 18.4 uV/e- | 16.07 | 24.40 | ff_cold | -6.00 | S+X, linearity | missed at ss_cold (11.68), ss_hot (10.98) and ff_cold |
| Integral nonlinearity | at most 0.25 % FS | 0.010 | 0.050 | ss_cold | 0.200 | S+X, linearity | met |
| Integral nonlinearity, stretch | at most 0.1 % FS | 0.010 | 0.050 | ss_cold | 0.050 | S+X, linearity | met, gates nothing |
| Integral nonlinearity, fast transistors at 1.62 V | at most 0.25 % FS |  | 0.204 | ff_cold's process and passives, 1.62 V, 85 C (-40 C 0.078) | 0.046 | S+X, linearity | met |
| Input-referred noise (estimate), 1 pF at IN | at most 120 e- rms | 96.2 | 117.2 | ss_hot | 2.8 | S+X, noise | met |
| Input-referred noise, 1 pF at IN, fast transistors at 85 C | at most 120 e- rms |  | 114.6 | ff_cold's process and passives, 85 C, 1.62 V (1.98 V 111.0) | 5.4 | S+X, noise | met |
| Input-referred noise, stretch, 1 pF at IN | at most 70 e- rms | 96.2 | 117.2 | ss_hot | -47.2 | S+X, noise | missed, gates nothing |
| 200 ke- injection, residual at end of reset | at most 0.1 % FS | 0.0075 | 0.0254 | ss_hot | 0.075 | S+X, inject | met |
| 20 mV pedestal, output shift | at most 0.1 % FS | 0.051 | 0.056 | ff_cold | 0.044 | S+X, pedestal | met |
| 20 mV pedestal over 8 mismatch samples | at most 0.1 % FS | | 0.058 | tt, sample 7 | 0.042 | S+X, pedestal | met |
| Preamp phase margin (RST low, and RST high with A2 held off, 0.5 to 1.5 pF) | at least 55 deg | 60.9 | 57.2 | ss_hot, 0.5 pF | 2.2 | S+X, preamp_loop | met |
| Reset loop phase margin (0.5 to 1.5 pF) | at least 45 deg | 56.8 | 52.7 | ff_cold, 1.5 pF | 7.7 | S+X, reset_loop | met |
| CMFB phase margin (integrate, clear, hold) | at least 55 deg | 76.4 | 72.9 | ss_cold | 17.9 | S+X, cmfb_loop | met |
| CMFB phase margin, integrator alone | at least 55 deg | 76.4 | 75.0 | ff_cold | 20.0 | X, cmfb_loop | met |
| S2D phase margin | at least 45 deg | 67.5 | 62.7 | ff_cold | 17.7 | S+X, s2d_loop | met |
| S2D phase margin, fast transistors at 85 C | at least 45 deg |  | 64.4 | ff_cold's process and passives, 85 C, 1.62 V (1.98 V 64.8) | 19.4 | S+X, s2d_loop, run N | met |
| Integrator phase margin | at least 45 deg | 62.1 | 59.0 | ss_cold | 14.0 | S+X, integrator_loop | met |
| Bias current 1 us after a 10 us supply ramp | at least 1 uA | 10.06 | 7.00 | ss_cold | 6.0 | S+X, startup | met |
| Model charge gain against the transistors | at most 2 % | 0.097 | 0.097 | tt | 1.90 | M, model | met |
| Sequencer bench, failed checks | at most 0 | 0 | 0 |  | 0 | RTL, sequencer | met |
| Sequencer outputs unknown after reset | at most 0 | 0 | 0 |  | 0 | RTL, sequencer | met |
| Flow: routing and DRC violations | at most 0 | 0 | 0 |  | 0 | flow | met |
| Flow: setup slack, 5 % derate | at least 0 ns |  | 5.007 | slow | 5.007 | flow | met |
| Flow: hold slack, 5 % derate | at least 0 ns |  | 0.198 | fast | 0.198 | flow | met |
| Flow: timing derate, early and late | at least 5 % |  | 5 |  | 0 | flow | met |
| Planted faults | caught |  |  |  |  | S+X, X, RTL | all four caught |

The row "Integral nonlinearity, fast transistors at 1.62 V" is our own. It holds the specification's limit at ff_cold's process and passives with a 1.62 V supply, at -40 and 85 C, where the untrimmed gain asks the integrator for about 0.6 V of swing per side on the least supply, a case that the locked corners do not reach (failure note "Integrator: output swing at fast transistors and 1.62 V"). The row "Input-referred noise, 1 pF at IN, fast transistors at 85 C" is our own too. It holds the noise limit at ff_cold's process and passives at 85 C, where the bias current, and with it A1's need for headroom, is highest (failure note "Preamp: noise at fast transistors and 85 C"). The row "S2D phase margin, fast transistors at 85 C" is our own as well: s2d_loop prints no margin when the S2D's output sits more than 20 mV off VREF, which an earlier S2D did there (failure note "S2D design failures"). The crossed corners, which the locked corners do not pair, are in doc/crossed_corners.md. The noise rows hold for 1 pF at IN, the detector of the specification's bench; the estimate grows with the detector capacitance, to 123.7 e- at tt and 147.5 e- at ss_hot with 1.5 pF (run LN, datasheet section "Operating conditions"). The channel benches take their operating point from ngspice's transient operating point of the channel with EN low (failure note "Benches: the disabled channel's operating point"), and the start moves the pedestal and the nonlinearity at ss_cold by up to 0.03 % FS, through the wake-up's residue in the first frames that the benches read.

The gain row misses at the three passive corners, because the gain follows (T / (R Cint)) * 2 / Cf with no trim and the kit moves the poly resistors and the MIM capacitors together; the design review, section "The gain row", gives the three attempts and the analysis. It is the one row of the specification that is open. The design-review targets that are still short (the integrator's source and sink margins, its headroom during the ADC's kick and its hold settling, the summing-node error, A1's headroom at the RST rise at the cold corners and at the hot crossed corners, A1's mirror cascode at fast transistors and 85 C, the reset amplifier's start and the follower's well junction) stand in signoff/pending with their figures. The stretch rows (noise 70 e-, nonlinearity 0.1 %) gate nothing; the nonlinearity meets its stretch goal at every corner and the noise does not.

The flow times the sequencer at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, the nearest that the kit has to the channel's corners.

## Blocks

| Cell | Source | What it is |
|---|---|---|
| preamp | xschem/preamp.sch | A1: two-stage Miller charge amplifier, pfet_01v8_lvt folded-cascode input, Ahuja compensation, NMOS follower with its body in an isolated p-well; Cf of 50 fF as four MIM units in series, and in reset Cr of 0.45 pF with extra compensation |
| reset_amp | xschem/reset_amp.sch | A2: symmetrical OTA near 80 uS with 10 uA tails, on only while RST is high, restoring PRE to VRST through IN |
| s2d | xschem/s2d.sch | unity-gain inverting two-stage amplifier about VREF with res_high_po resistors |
| integrator | xschem/integrator.sch, layout/integrator.tcl | fully differential folded-cascode OTA with resistive-averaging CMFB, Ra and Rb of about 79 kOhm as four 0.35 um wide segments, Cint of about 0.49 pF per side as two 10.62 um MIM units, steering, park and clear switches and their drivers; drawn in Magic |
| bias | xschem/bias.sch | beta multiplier with start-up, four 10 uA PMOS outputs, off while EN is low |
| sequencer | rtl/sequencer.sv | 16-cycle frame counter with a wake-up count, synthesised to sky130_fd_sc_hd cells and simulated as the kit's transistor netlists in every channel bench |
| model | model/channel_model.sv | timed real-number model of the channel around the sequencer RTL |
| channel | spice/channel.spice | the top, wiring the cells together |

Every cell is a wired xschem schematic with a symbol beside it. The netlists are built from the xschem sources (`make netlists`), the sequencer's cell netlist by Yosys (`make sequencer`) and the integrator's layout by Magic (`make layout`).

## Model

model/channel_model.sv is a timed real-number SystemVerilog model of the channel with the sequencer RTL inside, so HOLD and XFER come from the same logic as on silicon. It takes the packet in electrons at XFER, adds a noise draw from $dist_normal with a fixed seed, and ramps OUTP - OUTN during PHIR on the reset level and during PHIS on the signal level, as the integrator does. The held difference is OFFSET + GAIN * Q * (1 + BOW2 * x + BOW3 * x^2) with x = Q / 50 ke-. The channel model document gives its ports, parameters and plusargs.

The model bench (`signoff sim signoff/channel.toml model --corner CORNER`, siskin/model.py) fits those parameters at a corner from three block runs on the corner's netlists: the preamp's charge to PRE, the S2D's transfer, and the integrator with its inputs at the reset level through PHIR and stepped apart in the gap before PHIS. The chain is g_pre (1 - g_s2d) g_int, with g_int taken against PRE - INV. The bench then runs the model in Icarus and the whole channel on transistors with 0, 25 and 50 ke-, and prints gain_error_pct, the model's endpoint gain against the channel's. `make sweep` runs the 101-step linearity sweep on the model at the four corners and records it with its curves in the model linearity sweep document.

![Model transfer](doc/model_transfer.png)

## Sequencer bench and flow

tests/channel_tb.sv runs the model with the sequencer RTL in Icarus. It drives EN and a 40 MHz clock with 0.4 ns edges, checks every control edge of every frame, the 12.5 ns guards between controls that act on one node, the wake-up count, EN dropped and raised again with the clock running, and each held OUTP - OUTN against gain times packet, and prints its failed checks. The Icarus reset test (tests/sequencer_tb.sv) still fails on any unknown output after reset. Both run in `make rtl-test` and in the sequencer bench.

flow/run.sh runs the sequencer through the kit's stock OpenROAD flow on sky130hd, from Yosys with the slang reader to the routed, filled layout and the flow's own DRC. It times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries together, with the clock at 25 ns on both edges, a 5 % early and late derate and hold repaired to 0.2 ns of margin. The kit has no fast library at 1.98 V, and the hold margin covers that step. The script reads the flow's own reports and prints violations (router DRC, antennas, KLayout DRC, slew, capacitance and fanout), the worst setup and hold slack over both corners and the derate read back from the final SDC. A report that is missing or cannot be read fails the bench. It runs with `make flow` or `signoff sim signoff/channel.toml sequencer_flow`.

## Layout

The integrator is the drawn core. layout/integrator.tcl places the kit's device generators and wires them on named tracks, symmetric about a vertical centre line: a common-centroid input quad with dummies, Ra and Rb interleaved with dummy strips, the four Cint units in a 2 x 2 common-centroid array inside a ring of dummy units, mirrored switches, and the drivers and bias behind a substrate ring at the bottom edge. It measures 154 x 442 um (67,954 um2). Its own configuration, signoff/integrator.toml, passes DRC in both decks, LVS and capacitance extraction, and holds the CMFB row on the extracted cell alone. The integrator layout document describes the floorplan.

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

While EN is low the bias is off and the sequencer holds RST and CLR high. When EN rises with the clock running, the sequencer keeps the preamp in reset, with its bias filter bypassed, and the integrator cleared for a wake-up count of 128 cycles (3.2 us), and HOLD first rises in the second frame after that, so the ADC never samples a frame that started during the count. The first valid sample is taken 3.69 us after EN rises. The wakeup bench measures the first held result against a settled frame and the current with EN low and the clock running:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| EN rise to the first valid sample | 3.69 us | 3.69 us | 3.69 us | 3.69 us |
| First held result against the third, settled one | 0.085 % FS | 0.040 % FS | 0.073 % FS | 0.061 % FS |
| Supply current with EN low and the clock running (lower bound: cells without layout parasitics) | 17.9 uA | 15.0 uA | 15.0 uA | 21.6 uA |

From `signoff sim signoff/channel.toml wakeup` at each corner on the tree of commit 40e6b63 (run LW), schematic cells with the extracted integrator. The wakeup bench has no row, so CI does not run it. The currents with EN low are lower bounds: the sequencer's cells were simulated as the kit's standard-cell transistor netlists without their layout parasitics, which add to this clock-driven current. The count is set by the decoupling of A1's cascode gates, which the noise row needs (failure note "Channel: wrong results after EN rises with the clock running"). At the four corners of the table the first held result carries up to 0.085 % FS of wake-up residue, about three steps of a 12-bit ADC. The residue is larger at fast transistors and 85 C: 0.140 % FS at 1.62 V and 0.123 % FS at 1.98 V, about six and five steps, with at least 18.5 and 25.5 uA drawn with EN low (run LH: the same bench with `--corner ff_cold --at temp=85 --at vdd=1.62,1.98` on the tree of commit fab9353, whose circuits and benches are those of 40e6b63). A system that needs every sample to that accuracy discards the first one after EN rises.

## Running it

The project needs the tools of this machine's chip image: ngspice, xschem, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog, the sky130A kit under PDK_ROOT, and `signoff`, the sign-off command. `signoff run` ends with a verdict line, and only SIGNOFF PASS is signed off. While rows of the specification are open, it ends with SIGNOFF OPEN and prints the open items of signoff/pending.

Set up, then run the main job, the frame bench at typical:

```
make all
signoff sim signoff/channel.toml frame --corner tt
```

The tests (unit tests of the measurements and of the model's fit, the sequencer benches in Icarus, then the whole sign-off of both configurations) run with `make test`, and CI runs `bash .ci/run`, which installs what is missing first. Run L took 80 minutes on 8 cores against the 30-minute aim. The channel transients dominate it: the frame bench takes about 8 to 12 minutes at one corner, the linearity bench 15 to 25, the pedestal bench 9 to 12 at each corner and each of its 8 mismatch samples, and the planted fault on the S2D reruns the model bench at every corner. Two thirds of a frame bench's time points fall in the 128-cycle wake-up count, where the sequencer's cells switch on both clock edges; the count is set by the decoupling of A1's cascode gates, which the noise row needs. A tolerance of 1e-3 in place of 1e-4 halved the frame bench's time but gave a wrong frame with a 5 ns step ceiling, so it was not kept (failure note "Benches: time step held at the print step"), and starting the benches at the end of the wake-up count was not kept because the enabled channel's operating point does not converge at ss_cold (failure note "Benches: starting the channel awake"). `make sweep` runs the model's 101-step linearity sweep, `make flow` the sequencer's OpenROAD flow, `make oppoint` writes the operating-point margins at ss_cold and ff_cold, `make crossed` runs each block's shortest bench at the crossed corners and `make schematic-pictures` draws the schematic pictures of the datasheet. Only the flow runs in CI, through its bench.

## Measurements

The gain and nonlinearity come from the ADC's sampled values, by siskin/linearity.py: the gain is the endpoint slope and the nonlinearity the largest distance from the endpoint line, in percent of the endpoint span. The harness models the ADC's input as bottom-plate sampling on 2 pF MIM per side, with the bottom-plate switch opening about 1 ns before the top-plate switches, and reads the sample after HOLD falls as a flip-around stage would, with a behavioural amplifier of the ADC that drives each top plate until its bottom plate is back at VDD/2. The benches also print the output difference just before HOLD falls with a direct_ prefix, so the channel's own error can be told from the sampling network's. The noise is an estimate from .noise, because ngspice has no periodic noise analysis. siskin/noise.py weights the integrated part of the output, referred to the detector source, by the dual-slope window |W(f)|^2 = (2 sin(pi f T) sin(pi f (T + Tgap)) / (pi f))^2, and adds the summing-node noise once, as it is sampled at the hold, and the clear's kT/C. siskin/oppoint.py reads the saturation margins from ngspice's device snapshots.

## Documents

- doc/datasheet.md: the channel for a designer who places it, with pins, operating conditions, frame timing, every row's figures with source and run, the unmet rows and the main curves.
- doc/model.md and doc/model_sweep.md: the real-number model, its fit and the 101-step sweep.
- doc/design_review.rst: the faults found in the plan and in the first channel, their fixes and the runs that cover them, and the analysis of the gain row.
- doc/crossed_corners.md: each block's shortest bench, the frame and the 11-step transfer at the crossed corners, and what failed there.
- doc/operating_points.md: the smallest vds - vdsat of every signal-path transistor at ss_cold and ff_cold, written by `make oppoint`.
- doc/integrator_layout.md: the integrator's floorplan, wiring and checks.
- doc/failures/: a short note for each design failure met on the way, with its cause and fix.
