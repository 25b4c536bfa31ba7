<!-- made by `make model_longrun`; do not edit -->

| Corner | Noise (mV rms) | Memory | Fine step (mV) | Ramp DNL, INL (LSB) | Sine DNL, INL (LSB) | Dies | Yield | Over 3 mV | Flagged (first pass, last miss) | Error rms, worst (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.336 | 0.189 | 0.749 to 0.802 | -0.066, +0.042 | -0.065, +0.040 | 1000 | 100.0% | 0 | 130 (118, 14) | 0.268, 0.770 |
| ss_cold | 0.254 | 0.247 | 0.694 to 0.736 | -0.060, -0.044 | -0.062, -0.044 | 1000 | 100.0% | 0 | 87 (76, 12) | 0.245, 0.738 |
| ss_hot | 0.396 | 0.263 | 0.776 to 0.837 | +0.076, +0.057 | +0.075, +0.057 | 1000 | 100.0% | 0 | 146 (118, 32) | 0.295, 0.898 |
| ff_hot | 0.459 | 0.186 | 0.809 to 0.872 | -0.066, +0.081 | -0.065, +0.082 | 1000 | 100.0% | 0 | 168 (144, 33) | 0.322, 0.930 |

Histogram counts of the trimmed die without mismatch, codes 0 to 7:

| Corner | Record | Counts |
|---|---|---|
| tt | ramp | 212759 106191 97914 103330 107420 103954 109295 207713 |
| tt | sine | 311959 77915 65517 66251 68822 69519 80778 307815 |
| ss_cold | ramp | 208828 104849 107493 98519 105492 108546 108281 206568 |
| ss_cold | sine | 308749 77505 72022 63059 67528 72581 80174 306958 |
| ss_hot | ramp | 208822 103804 112809 98471 103593 102832 108829 209416 |
| ss_hot | sine | 308739 76893 75317 63066 66359 68777 80149 309276 |
| ff_hot | ramp | 207033 107016 108357 97928 108587 110020 108445 201190 |
| ff_hot | sine | 307299 79291 72400 62812 69546 73899 80727 302602 |

Dies over the 3 mV limit or flagged by the search, by corner (first ten of each):

- tt: 130 dies
  - die 0: errors +0.13, +0.09, +0.01, +0.20, +0.15, +0.25, +0.22 mV; slice 5 first-code pass
  - die 16: errors +0.48, -0.35, +0.21, -0.18, -0.04, +0.13, +0.27 mV; slice 5 first-code pass
  - die 22: errors +0.46, +0.28, -0.18, -0.40, +0.40, +0.07, +0.30 mV; slice 7 first-code pass
  - die 34: errors -0.03, +0.20, +0.03, +0.42, +0.12, -0.07, +0.40 mV; slice 2 first-code pass
  - die 40: errors +0.53, +0.15, -0.35, +0.16, -0.29, -0.09, +0.01 mV; slice 2 first-code pass
  - die 45: errors +0.43, -0.09, -0.35, -0.10, +0.02, -0.06, +0.38 mV; slice 2 first-code pass
  - die 84: errors +0.34, +0.04, -0.04, -0.09, -0.23, +0.31, +0.15 mV; slice 7 first-code pass
  - die 90: errors +0.10, +0.38, +0.24, -0.07, +0.19, -0.06, +0.39 mV; slice 7 last-code miss
  - die 93: errors +0.15, -0.18, +0.15, -0.31, -0.28, +0.29, -0.19 mV; slice 3 first-code pass
  - die 110: errors -0.05, +0.10, +0.05, +0.08, -0.56, -0.16, -0.24 mV; slice 2 first-code pass
- ss_cold: 87 dies
  - die 1: errors +0.18, +0.25, -0.25, -0.39, +0.18, -0.10, -0.19 mV; slice 2 first-code pass
  - die 7: errors -0.19, +0.10, +0.11, +0.29, +0.37, -0.00, +0.09 mV; slice 3 first-code pass
  - die 16: errors -0.03, +0.01, +0.44, +0.04, +0.32, +0.10, -0.20 mV; slice 4 first-code pass
  - die 19: errors +0.26, +0.05, +0.40, -0.29, +0.19, -0.08, -0.05 mV; slice 1 first-code pass
  - die 25: errors +0.32, +0.13, +0.09, -0.05, -0.15, -0.25, -0.08 mV; slice 2 first-code pass
  - die 58: errors +0.03, -0.17, -0.12, +0.26, +0.01, +0.02, +0.10 mV; slice 6 first-code pass
  - die 94: errors -0.01, -0.08, +0.35, -0.22, -0.33, +0.00, -0.03 mV; slice 6 first-code pass
  - die 97: errors +0.30, -0.24, +0.39, -0.20, +0.02, -0.13, -0.14 mV; slice 5 first-code pass
  - die 113: errors +0.50, -0.13, +0.24, +0.21, +0.40, +0.06, -0.01 mV; slice 3 first-code pass; slice 4 first-code pass
  - die 123: errors +0.11, +0.04, +0.42, +0.25, -0.25, +0.18, -0.14 mV; slice 6 first-code pass
- ss_hot: 146 dies
  - die 8: errors -0.08, -0.17, +0.11, +0.22, +0.07, +0.23, +0.44 mV; slice 5 first-code pass
  - die 9: errors +0.26, +0.11, -0.27, +0.44, +0.37, -0.42, +0.09 mV; slice 7 first-code pass
  - die 10: errors +0.34, +0.16, -0.17, -0.45, -0.22, -0.27, +0.25 mV; slice 1 first-code pass
  - die 15: errors +0.23, +0.13, -0.18, +0.29, -0.05, +0.11, +0.27 mV; slice 2 first-code pass
  - die 21: errors +0.38, +0.30, -0.16, -0.33, -0.20, -0.11, +0.31 mV; slice 2 first-code pass
  - die 40: errors +0.12, +0.41, +0.13, +0.13, +0.37, -0.20, +0.25 mV; slice 3 first-code pass
  - die 43: errors +0.63, +0.33, -0.20, -0.29, +0.09, -0.04, +0.24 mV; slice 6 first-code pass
  - die 48: errors -0.15, -0.00, -0.09, -0.02, -0.11, +0.31, -0.38 mV; slice 4 first-code pass
  - die 56: errors +0.68, +0.51, +0.30, +0.32, -0.17, +0.16, +0.23 mV; slice 5 last-code miss
  - die 66: errors +0.36, +0.25, -0.05, +0.35, -0.21, -0.17, -0.49 mV; slice 2 first-code pass
- ff_hot: 168 dies
  - die 3: errors +0.62, -0.21, +0.23, +0.10, -0.12, +0.26, +0.72 mV; slice 4 first-code pass
  - die 4: errors +0.57, -0.14, -0.21, -0.23, -0.09, -0.04, +0.37 mV; slice 7 first-code pass
  - die 14: errors +0.02, +0.75, +0.21, -0.38, +0.10, +0.39, +0.37 mV; slice 3 first-code pass
  - die 16: errors +0.51, +0.50, +0.23, +0.19, -0.24, +0.52, +0.49 mV; slice 4 first-code pass
  - die 20: errors +0.24, +0.03, +0.00, -0.10, +0.23, +0.72, +0.65 mV; slice 7 last-code miss
  - die 22: errors +0.07, +0.35, +0.11, -0.04, -0.02, +0.15, +0.25 mV; slice 2 first-code pass
  - die 27: errors -0.11, +0.20, -0.31, +0.26, -0.21, +0.30, +0.39 mV; slice 2 first-code pass
  - die 29: errors -0.05, +0.34, +0.65, -0.05, +0.26, +0.46, +0.40 mV; slice 4 first-code pass
  - die 33: errors +0.57, +0.23, -0.19, -0.36, +0.11, +0.18, +0.48 mV; slice 7 first-code pass
  - die 35: errors +0.47, -0.18, +0.39, -0.02, +0.46, -0.04, +0.13 mV; slice 7 last-code miss
