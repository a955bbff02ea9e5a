# Noise folding record

Written by `make folding` (model/records.py) on commit ec07cff, from the model's charge parameters in build/records/export. Do not edit by hand.

A third-order MASH 1-1-1 modulator (20-bit accumulators, differenced one-LSB dither, seed 1) divides an 868.3 MHz VCO by 21.7075 against the 40 MHz reference for 262144 cycles. Its phase errors drive the model's charge curve, cycle by cycle with IDLE's state carried along, at the static offset where the mean charge is zero, as a locked loop holds it. The ideal pump delivers I times the phase error. The table gives the mean output current noise density over 10 to 100 kHz (Hann-windowed averaged periodograms), the penalty of the model pump over the ideal one, and the phase noise that the model pump's folded noise alone gives at the VCO output. Every figure comes from the model.

| Corner | OUT (V) | ideal pump (pA/rtHz) | model pump (pA/rtHz) | penalty (dB) | lock offset (ps) | phase noise (dBc/Hz) |
|---|---|---|---|---|---|---|
| tt | 0.5 | 0.036 | 0.904 | 27.9 | -1.1 | -121.0 |
| tt | 1.5 | 0.038 | 0.395 | 20.4 | -0.5 | -128.6 |
| tt | 2.5 | 0.038 | 0.675 | 24.9 | -0.8 | -124.1 |
| slow_cold | 0.5 | 0.036 | 1.033 | 29.1 | -1.3 | -119.8 |
| slow_cold | 1.5 | 0.038 | 0.477 | 22.1 | -0.6 | -126.9 |
| slow_cold | 2.5 | 0.038 | 0.786 | 26.3 | -0.9 | -122.7 |
| fast_hot | 0.5 | 0.036 | 0.506 | 22.8 | -0.6 | -126.1 |
| fast_hot | 1.5 | 0.038 | 0.318 | 18.5 | -0.4 | -130.5 |
| fast_hot | 2.5 | 0.038 | 0.593 | 23.8 | -0.7 | -125.2 |

The record took 9 s of processor time.

## Failures

None.
