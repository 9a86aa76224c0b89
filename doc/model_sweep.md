# Model linearity sweep

The channel model was swept over 101 packets from 0 to 50 ke- at each corner on 2026-12-21 by `make sweep`. The parameters at each corner come from the model bench's block runs and fit (bench model_fit, schematic cells with the extracted integrator), read from build/sweep_fit/spec/model_fit/CORNER/model.json. The noise draw is off, so the curves show the fitted gain and bow alone. The gain is the endpoint slope and the INL the largest distance from the endpoint line, in percent of the endpoint span, as the linearity bench computes them on the transistors.

| Corner | Gain (uV/e-) | INL (% FS) | Held full scale (V) | Gain, 13.6 to 18.4 | INL, at most 0.25 |
|---|---|---|---|---|---|
| tt | 16.13 | 0.025 | 0.807 | met | met |
| ss_cold | 11.79 | 0.004 | 0.590 | missed | met |
| ss_hot | 11.07 | 0.015 | 0.553 | missed | met |
| ff_cold | 24.45 | 0.088 | 1.223 | missed | met |

![Transfer](model_transfer.png)

![INL](model_inl.png)
