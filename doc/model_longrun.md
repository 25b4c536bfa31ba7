<!-- made by `make model_longrun`; do not edit -->

| Corner | Noise (mV rms) | Memory | Fine step (mV) | Ramp DNL, INL (LSB) | Sine DNL, INL (LSB) | Dies | Yield | Over 3 mV | Flagged (first pass, last miss) | Error rms, worst (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.336 | 0.189 | 0.749 to 0.802 | -0.066, +0.042 | -0.065, +0.040 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.268, 0.770 |
| ss_cold | 0.254 | 0.247 | 0.694 to 0.736 | -0.060, -0.044 | -0.062, -0.044 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.245, 0.738 |
| ss_hot | 0.396 | 0.263 | 0.776 to 0.837 | +0.076, +0.057 | +0.075, +0.057 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.295, 0.898 |
| ff_hot | 0.459 | 0.186 | 0.809 to 0.872 | -0.066, +0.081 | -0.065, +0.082 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.322, 0.930 |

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

- tt: 0 dies
- ss_cold: 0 dies
- ss_hot: 0 dies
- ff_hot: 0 dies
