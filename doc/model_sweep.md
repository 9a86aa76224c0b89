# Model linearity sweep

The channel model was swept over 101 packets from 0 to 50 ke- at each corner on 2026-12-22 by `make sweep`. The parameters at each corner come from the model bench's block runs and fit (bench model_fit, schematic cells with the extracted integrator), read from build/sweep_fit/spec/model_fit/CORNER/model.json. The noise draw is off, so the curves show the fitted gain and bow alone. The gain is the endpoint slope and the INL the largest distance from the endpoint line, in percent of the endpoint span, as the linearity bench computes them on the transistors.

| Corner | Gain (uV/e-) | INL (% FS) | Held full scale (V) | Gain, 13.6 to 18.4 | INL, at most 0.25 |
|---|---|---|---|---|---|
| tt | 16.07 | 0.023 | 0.803 | met | met |
| ss_cold | 11.74 | 0.004 | 0.587 | missed | met |
| ss_hot | 11.03 | 0.015 | 0.552 | missed | met |
| ff_cold | 24.35 | 0.048 | 1.217 | missed | met |

![Transfer](model_transfer.png)

![INL](model_inl.png)
