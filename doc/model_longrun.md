<!-- made by `make model_longrun`; do not edit -->

| Corner | Noise (mV rms) | Memory | Fine step (mV) | Ramp DNL, INL (LSB) | Sine DNL, INL (LSB) | Dies | Yield | Over 3 mV | Flagged (first pass, last miss) | Error rms, worst (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.450 | -0.008 | 0.680 to 0.724 | +0.079, -0.042 | +0.079, -0.043 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.249, 0.826 |
| ss_cold | 0.340 | 0.015 | 0.634 to 0.668 | -0.069, -0.038 | -0.068, -0.038 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.227, 0.749 |
| ss_hot | 0.528 | 0.023 | 0.713 to 0.764 | -0.082, -0.053 | -0.081, -0.053 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.277, 0.972 |
| ff_hot | 0.631 | 0.005 | 0.732 to 0.788 | -0.075, +0.053 | -0.073, +0.055 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.303, 1.030 |

Histogram counts of the trimmed die without mismatch, codes 0 to 7:

| Corner | Record | Counts |
|---|---|---|
| tt | ramp | 213178 96952 113125 97560 107288 105307 107389 207777 |
| tt | sine | 312146 71643 75754 62566 68675 70607 79165 308020 |
| ss_cold | ramp | 209442 105897 107318 97635 106517 108342 106551 206874 |
| ss_cold | sine | 309239 78218 71688 62599 68224 72560 78853 307195 |
| ss_hot | ramp | 213819 96310 110301 106434 96746 111209 106652 207105 |
| ss_hot | sine | 312677 71159 73933 68173 61970 74469 78783 307412 |
| ff_hot | ramp | 208108 106191 109369 96985 107460 111458 97619 211386 |
| ff_hot | sine | 308070 78685 73009 62288 68832 74800 72014 310878 |

Dies over the 3 mV limit or flagged by the search, by corner (first ten of each):

- tt: 0 dies
- ss_cold: 0 dies
- ss_hot: 0 dies
- ff_hot: 0 dies

## Pairs shifted down and up

Each pair holds two macros calibrated a quarter LSB (2 mV) below and above their nominal taps, whose thermometer codes are merged into the 15-level code. DNL and INL are in the 4 mV LSB of that code, and trip errors are taken against the shifted ideal trips.

| Corner | Ramp DNL, INL (LSB) | Sine DNL, INL (LSB) | Pairs | Over 3 mV | Flagged (first pass, last miss) | Error rms, 99th percentile of trips, 99th percentile of pairs' worst, worst (mV) |
|---|---|---|---|---|---|---|
| tt | -0.165, -0.088 | -0.164, -0.090 | 1000 | 0 | 0 (0, 0) | 0.254, 0.590, 0.704, 0.844 |
| ss_cold | -0.153, +0.135 | -0.153, +0.133 | 1000 | 0 | 0 (0, 0) | 0.228, 0.539, 0.672, 0.768 |
| ss_hot | -0.177, -0.128 | -0.178, -0.127 | 1000 | 0 | 0 (0, 0) | 0.274, 0.658, 0.825, 0.911 |
| ff_hot | +0.214, -0.118 | +0.221, -0.120 | 1000 | 0 | 0 (0, 0) | 0.300, 0.725, 0.873, 1.040 |

Trip errors of the pair without mismatch, down then up, slices 1 to 7 (mV):

| Corner | Down | Up |
|---|---|---|
| tt | +0.31 +0.25 -0.35 -0.24 -0.20 -0.01 -0.00 | +0.20 +0.30 -0.30 -0.30 -0.10 +0.09 +0.10 |
| ss_cold | +0.54 +0.10 +0.17 -0.41 -0.15 -0.01 +0.13 | +0.06 +0.13 +0.21 -0.21 -0.07 +0.06 +0.30 |
| ss_hot | +0.48 +0.19 +0.27 -0.05 +0.09 -0.51 -0.06 | +0.14 +0.22 -0.43 +0.03 +0.17 -0.13 +0.02 |
| ff_hot | +0.10 -0.31 -0.20 -0.10 +0.40 -0.15 +0.32 | +0.15 -0.26 -0.15 -0.47 -0.26 -0.03 +0.43 |

Histogram counts of the pair without mismatch, codes 0 to 14:

| Corner | Record | Counts |
|---|---|---|
| tt | ramp | 187558 50937 53142 53161 43787 53300 53119 51528 53640 53824 53754 53694 51139 53887 182106 |
| tt | sine | 291549 40354 38901 36785 29259 34541 34215 32810 34431 34820 35952 37365 37675 42892 287027 |
| ss_cold | ramp | 190572 46091 52995 52852 53001 52843 44412 54972 53245 53425 53346 53290 53278 54778 179476 |
| ss_cold | sine | 293915 36545 38961 36663 35379 34260 28437 35110 34014 34682 35664 37021 39291 43917 284717 |
| ss_hot | ramp | 189794 47841 53122 52930 53101 43165 57579 53413 53105 53492 43561 57382 53330 53529 183232 |
| ss_hot | sine | 293336 37779 39112 36698 35383 28024 36860 34054 34025 34774 29064 39716 39183 42701 287867 |
| ff_hot | ramp | 184772 53024 46513 53136 53123 53140 53162 47466 63656 43950 54041 53890 56911 54070 177722 |
| ff_hot | sine | 289275 42151 34083 37061 35584 34468 34186 30150 40985 28401 35989 37430 42040 43561 283212 |

Pairs over the 3 mV limit or flagged by the search, by corner (first ten of each):

- tt: 0 pairs
- ss_cold: 0 pairs
- ss_hot: 0 pairs
- ff_hot: 0 pairs
