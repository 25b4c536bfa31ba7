<!-- made by `make model_longrun`; do not edit -->

| Corner | Noise (mV rms) | Memory | Fine step (mV) | Ramp DNL, INL (LSB) | Sine DNL, INL (LSB) | Dies | Yield | Over 3 mV | Flagged (first pass, last miss) | Error rms, worst (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.449 | -0.008 | 0.680 to 0.724 | +0.085, -0.051 | +0.085, -0.051 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.255, 0.906 |
| ss_cold | 0.339 | 0.014 | 0.634 to 0.668 | -0.065, +0.045 | -0.064, +0.045 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.219, 0.670 |
| ss_hot | 0.526 | 0.023 | 0.713 to 0.764 | -0.076, -0.053 | -0.077, -0.054 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.258, 0.827 |
| ff_hot | 0.628 | 0.005 | 0.732 to 0.788 | +0.069, +0.066 | +0.071, +0.069 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.317, 1.131 |

Histogram counts of the trimmed die without mismatch, codes 0 to 7:

| Corner | Record | Counts |
|---|---|---|
| tt | ramp | 211896 97373 113771 97979 107629 105940 107860 206128 |
| tt | sine | 311125 72104 76192 62825 68918 71033 79769 306610 |
| ss_cold | ramp | 208072 106321 108030 98086 106974 108914 107149 205030 |
| ss_cold | sine | 308157 78649 72197 62874 68500 73034 79411 305754 |
| ss_hot | ramp | 212158 96848 111159 106935 106933 102495 107268 204780 |
| ss_hot | sine | 311387 71592 74594 68559 68608 68638 79789 305409 |
| ff_hot | ramp | 206566 106690 100091 107529 107998 112094 98176 209432 |
| ff_hot | sine | 306812 79233 66980 69149 69200 75312 72603 309287 |

Dies over the 3 mV limit or flagged by the search, by corner (first ten of each):

- tt: 0 dies
- ss_cold: 0 dies
- ss_hot: 0 dies
- ff_hot: 0 dies

## Pairs shifted down and up

Each pair holds two macros calibrated a quarter LSB (2 mV) below and above their nominal taps, whose thermometer codes are merged into the 15-level code. DNL and INL are in the 4 mV LSB of that code, and trip errors are taken against the shifted ideal trips.

| Corner | Ramp DNL, INL (LSB) | Sine DNL, INL (LSB) | Pairs | Over 3 mV | Flagged (first pass, last miss) | Error rms, 99th percentile of trips, 99th percentile of pairs' worst, worst (mV) |
|---|---|---|---|---|---|---|
| tt | -0.161, -0.097 | -0.160, -0.098 | 1000 | 0 | 0 (0, 0) | 0.256, 0.617, 0.762, 0.992 |
| ss_cold | -0.150, +0.117 | -0.152, -0.117 | 1000 | 0 | 0 (0, 0) | 0.218, 0.501, 0.607, 0.732 |
| ss_hot | -0.171, -0.114 | -0.172, -0.115 | 1000 | 0 | 0 (0, 0) | 0.258, 0.605, 0.742, 0.844 |
| ff_hot | +0.218, +0.155 | +0.225, +0.155 | 1000 | 0 | 0 (0, 0) | 0.315, 0.791, 1.033, 1.122 |

Trip errors of the pair without mismatch, down then up, slices 1 to 7 (mV):

| Corner | Down | Up |
|---|---|---|
| tt | +0.20 +0.19 -0.38 -0.24 -0.16 +0.07 +0.12 | +0.12 +0.26 -0.31 -0.27 -0.04 +0.18 +0.25 |
| ss_cold | +0.42 +0.03 +0.14 -0.41 -0.09 +0.08 +0.25 | -0.03 +0.08 -0.46 -0.18 -0.01 +0.16 +0.46 |
| ss_hot | +0.32 +0.10 +0.22 -0.03 -0.22 -0.40 +0.12 | +0.02 +0.16 -0.46 +0.07 -0.12 +0.02 +0.22 |
| ff_hot | -0.04 -0.38 -0.24 -0.10 +0.45 -0.05 +0.47 | +0.03 -0.31 -0.17 -0.44 -0.19 +0.08 +0.61 |

Histogram counts of the pair without mismatch, codes 0 to 14:

| Corner | Record | Counts |
|---|---|---|
| tt | ramp | 186082 51335 53368 53360 44006 53534 53316 51903 53895 53984 53964 53907 51573 54166 180183 |
| tt | sine | 290283 40779 39140 36960 29406 34699 34340 33049 34604 34919 36137 37481 38056 43402 285321 |
| ss_cold | ramp | 188926 46639 53148 53109 53227 44566 53144 55387 53525 53557 53562 53558 53506 55366 177356 |
| ss_cold | sine | 292620 36957 39159 36908 35530 28920 34061 35368 34194 34840 35771 37227 39501 44549 282971 |
| ss_hot | ramp | 187743 48397 53443 53219 53371 43483 58164 53708 48453 53787 48746 57954 53656 53935 180517 |
| ss_hot | sine | 291677 38332 39359 36932 35621 28231 37207 34251 31079 34907 32431 40169 39580 43243 285557 |
| ff_hot | ramp | 182973 53270 47089 53402 53338 53375 53424 47951 63855 44266 54160 54170 57589 54314 175400 |
| ff_hot | sine | 287762 42485 34502 37309 35756 34650 34336 30469 41126 28577 36241 37618 42546 43957 281242 |

Pairs over the 3 mV limit or flagged by the search, by corner (first ten of each):

- tt: 0 pairs
- ss_cold: 0 pairs
- ss_hot: 0 pairs
- ff_hot: 0 pairs
