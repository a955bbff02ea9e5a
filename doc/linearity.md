# Charge linearity record

Written by `make linearity` (model/records.py) on commit ec07cff, from the model's charge parameters in build/records/export. Do not edit by hand.

The model's charge is taken over +-5 ns in 0.05 ns steps, each cycle after steady zero-error cycles and less a zero-error cycle's charge, as the pump bench measures it. INL is the largest distance from a least-squares line through all points, in % of the charge at +5 ns. The history term is the charge of a +5 ns cycle after a +5 ns cycle less that after a -5 ns cycle, as the pump bench takes it. All figures in the first table come from the model.

| Corner | OUT (V) | full scale (fC) | INL (% of full scale) | history (fC) |
|---|---|---|---|---|
| tt | 0.5 | 481.1 | 0.102 | -4.85 |
| tt | 1.5 | 499.8 | 0.073 | -3.02 |
| tt | 2.5 | 512.9 | 0.091 | -3.92 |
| slow_cold | 0.5 | 479.8 | 0.109 | -4.29 |
| slow_cold | 1.5 | 500.2 | 0.076 | -2.67 |
| slow_cold | 2.5 | 509.9 | 0.096 | -3.90 |
| fast_hot | 0.5 | 481.8 | 0.074 | -6.22 |
| fast_hot | 1.5 | 498.4 | 0.070 | -3.83 |
| fast_hot | 2.5 | 508.2 | 0.090 | -3.87 |

## Check against the transistor pump bench

The whole circuit with the extracted core, `signoff sim signoff/brimatch.toml pump --corner tt` (build/records/pump/spec/pump/tt), against the model at tt and 1.5 V. A point passes within 0.5% of the bench's full scale.

| Phase (ns) | bench (fC) | model (fC) | difference (% of full scale) | |
|---|---|---|---|---|
| -5 | -497.29 | -499.17 | -0.379 | within |
| +1 | 99.26 | 99.81 | +0.111 | within |
| +5 | 495.66 | 499.78 | +0.831 | outside |

## Failures

- model against the pump bench at +5 ns: +0.831% of full scale, more than 0.5%
