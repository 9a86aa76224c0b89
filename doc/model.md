# Channel model

model/channel_model.sv is a timed real-number model of the channel in SystemVerilog. It runs the sequencer RTL inside, so PHIR, PHIS, CLR, HOLD and XFER come from the same logic as in the transistor channel, and only the analog path is replaced by equations. At the rising edge of XFER the model takes the packet and adds a noise draw. During PHIR the output difference ramps down on the reset level, and during PHIS it ramps up on the signal level, as the integrator does. The result then stands from the end of PHIS until CLR in cycle 3 of the next frame, so it is steady while HOLD is high. The outputs move in steps of STEP ns along each ramp and land exactly on the value at the window's end. While EN is low and during the wake-up count the sequencer holds CLR high, and both outputs sit at VCM.

For a packet of Q electrons the held difference is

    OUTP - OUTN = OFFSET + GAIN * Q * (1 + BOW2 * x + BOW3 * x^2),   x = Q / 50 ke-

with Q = packet_e + NOISE_E * n and n a normal draw from $dist_normal with the seed SEED. The reset level enters both windows, scaled to held volts by GAIN / PRE_GAIN, and cancels in the held result, as a pedestal does in the channel. OUTP and OUTN sit symmetrically about VCM. The gain is positive: more electrons give a larger OUTP - OUTN, as in the frame bench's direct reading.

## Ports

| Port | Type | Direction | Meaning |
|---|---|---|---|
| packet_e | real | in | packet in electrons, taken at the rising edge of XFER |
| vref | real | in | VREF in volts |
| vrst | real | in | VRST in volts |
| en | logic | in | enable, as on the channel |
| clk | logic | in | 40 MHz frame clock |
| outp, outn | real | out | held differential output in volts |
| hold | logic | out | high while the result is held for the ADC |
| xfer | logic | out | one-cycle strobe for the CCD charge transfer |

## Parameters

Every real parameter can be set at instantiation or overridden at run time with a plusarg (`vvp sim.vvp +gain=1.2e-5 +noise_e=0`, read with %g). The plusargs are the way for a bench, because iverilog's -P reaches only the parameters of the top module. The defaults are the fit at tt.

| Parameter | Plusarg | Default | Unit | Meaning |
|---|---|---|---|---|
| GAIN | +gain | 16.15e-6 | V/e- | slope of OUTP - OUTN at zero charge |
| BOW2 | +bow2 | -0.00085 | | second-order bow, as a fraction of GAIN * Q at full scale |
| BOW3 | +bow3 | -0.0001 | | third-order bow, as a fraction of GAIN * Q at full scale |
| OFFSET | +offset | -0.37e-3 | V | held difference for an empty packet |
| VCM | +vcm | 0.9 | V | output common mode, VDD/2 |
| PRE_GAIN | +pre_gain | 3.15e-6 | V/e- | preamp's charge gain, which scales the reset level |
| NOISE_E | +noise_e | 97.6 | e- rms | noise added to each packet; 97.6 is the noise bench's estimate at tt |
| SEED | +seed | 1 | | seed of the noise draws (%d) |
| WINDOW | | 100 | ns | window length at which GAIN holds; a longer window integrates more |
| STEP | | 1 | ns | time step of the output ramps |
| WAKE_CYCLES | | 128 | cycles | the sequencer's wake-up count |

Note that the noise is on by default. A bench that checks the held output against the gain should give +noise_e=0, or allow a few hundred electrons.

## Fitting it to the transistors

The model bench (`signoff sim signoff/channel.toml model --corner CORNER`, siskin/model.py) fits the parameters at a corner from three block runs on the corner's netlists, each block fed from the bias cell and loaded by its real next stage:

| Run | Deck | What it gives |
|---|---|---|
| preamp | benches/model_preamp.sp | PRE after packets of 0 to 50 ke- in steps of 10 ke-, released from reset |
| S2D | benches/model_s2d.sp | INV against PRE from 0.40 to 0.70 V, settled |
| integrator | benches/model_integrator.sp | held OUTP - OUTN with both inputs at VREF through PHIR and stepped apart in the gap before PHIS, in five equal steps up to 1.05 times the PRE - INV that 50 ke- gives at the corner |

The integrator's levels are set from the preamp and S2D runs, because a cubic fitted over levels that the channel never reaches follows the output's compression there (1.48 V held at ff_cold) and bends within the range. The integrator's run also needs the step in the gap. An input held over both windows is cancelled by the crossed steering and would give no gain at all. The integrator takes PRE - INV, so the chain for a packet is the preamp's step times (1 - g_s2d), fed to the integrator, which makes the gain g_pre (1 - g_s2d) g_int with g_int taken against PRE - INV. Each transfer is fitted with a cubic, the cubics are chained over 0 to 50 ke-, and the chain is fitted again with a cubic, whose terms give OFFSET, GAIN, BOW2 and BOW3. The fit is written to model.json in the run folder.

The bench then runs the model in Icarus (model/frames_tb.sv) and the whole channel on transistors (benches/model_frame.sp with the harness) with packets of 0, 25 and 50 ke-, and prints gain_error_pct, the difference between the two endpoint gains in percent of the channel's. The channel's gain is taken on OUTP - OUTN just before HOLD falls, the value that the model stands for, and the error against the ADC's sampled value is printed as held_gain_error_pct. Any failed simulation, unreadable log or missing figure ends the bench with a non-zero status. The bench model_fit makes the block runs and the fit alone, for the sweep.

## Results

From `signoff sim signoff/channel.toml model --corner tt,ss_cold,ss_hot,ff_cold -j 2` on commit ade552e, with the schematic cells and the extracted integrator. The row model_gain allows at most 2 %.

| Corner | Fitted gain (uV/e-) | Model, endpoint (uV/e-) | Channel, OUTP - OUTN (uV/e-) | gain_error_pct | Channel, ADC sample (uV/e-) | held_gain_error_pct | Run time |
|---|---|---|---|---|---|---|---|
| tt | 16.150 | 16.135 | 16.147 | 0.076 | 16.030 | 0.65 | 11.2 min |
| ss_cold | 11.790 | 11.793 | 11.797 | 0.031 | 11.725 | 0.58 | 12.0 min |
| ss_hot | 11.069 | 11.068 | 11.075 | 0.064 | 11.042 | 0.23 | 8.6 min |
| ff_cold | 24.458 | 24.452 | 24.464 | 0.052 | 24.294 | 0.65 | 11.8 min |

The model is low by 0.03 to 0.08 % at every corner. The run times are wall-clock with two corners at a time on a shared machine. The channel frame takes all but about a minute of each, most of it in the sequencer's wake-up count.

In the clean-clone CI run K of commit 014a1ad the model bench gave gain_error_pct 0.070 % at tt, 0.031 % at ss_cold, 0.069 % at ss_hot and 0.036 % at ff_cold, and held_gain_error_pct 0.007 to 0.036 %.

`make sweep` runs the 101-step linearity sweep on the model at each corner and records it in doc/model_sweep.md. It makes the block runs and fit again through the bench model_fit, about a minute for the four corners, so it needs no earlier run of the model bench. Note that the model's INL at ff_cold, 0.048 % FS, is larger than the 0.021 % FS that the linearity bench reads on the transistor channel's output difference in run K. It comes from the integrator's block run, whose levels reach 1.28 V held at ff_cold, beyond the channel's full scale, and bend by 0.04 % of their span (model_fit, 2026-12-22).

## Planted fault

The fault s2d_slow_compensation gives the S2D's Miller capacitor thirty units instead of one. The S2D's settled transfer is unchanged, so the fit does not move, but INV is still settling when PHIS opens and the channel's gain drops. A quick run of the analog path alone at tt, with the controls from ideal sources, showed the gain 0.02 % lower with ten units and 4.6 % lower with thirty, so the fault uses thirty.

The model bench on a patched copy (commit ade552e, schematic cells with the extracted integrator) misses the row at every corner:

| Corner | Model (uV/e-) | Channel, OUTP - OUTN (uV/e-) | gain_error_pct | Run time |
|---|---|---|---|---|
| tt | 16.135 | 15.399 | 4.78 | 11.6 min |
| ss_cold | 11.793 | 11.037 | 6.86 | 12.6 min |
| ss_hot | 11.068 | 10.318 | 7.27 | 13.1 min |
| ff_cold | 24.451 | 23.866 | 2.45 | 15.5 min |

The fault check reruns the model bench at the four corners, which took 28 minutes of wall-clock time with two corners at a time. The four runs add up to 53 minutes.
