<!-- made by `make model_longrun`; do not edit -->

| Corner | Noise (mV rms) | Memory | Fine step (mV) | Ramp DNL, INL (LSB) | Sine DNL, INL (LSB) | Dies | Yield | Over 3 mV | Flagged (first pass, last miss) | Error rms, worst (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.450 | -0.008 | 0.680 to 0.724 | +0.079, -0.042 | +0.079, -0.043 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.249, 0.826 |
| ss_cold | 0.340 | 0.015 | 0.634 to 0.668 | -0.069, -0.038 | -0.068, -0.038 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.227, 0.749 |
| ss_hot | 0.528 | 0.023 | 0.713 to 0.764 | -0.036, +0.039 | -0.035, +0.038 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.275, 0.896 |
| ff_hot | 0.631 | 0.005 | 0.732 to 0.788 | -0.075, +0.053 | -0.073, +0.055 | 1000 | 100.0% | 0 | 0 (0, 0) | 0.303, 1.030 |

Histogram counts of the trimmed die without mismatch, codes 0 to 7:

| Corner | Record | Counts |
|---|---|---|
| tt | ramp | 213178 96951 113126 97562 107280 105313 107389 207777 |
| tt | sine | 312146 71642 75755 62566 68673 70609 79167 308018 |
| ss_cold | ramp | 209444 105891 107322 97636 106513 108347 106549 206874 |
| ss_cold | sine | 309246 78211 71688 62599 68223 72562 78852 307195 |
| ss_hot | ramp | 213820 101098 105516 106430 106032 101924 106651 207105 |
| ss_hot | sine | 312678 74501 70598 68165 68060 68379 78783 307412 |
| ff_hot | ramp | 208108 106179 109381 96982 107468 111453 97618 211387 |
| ff_hot | sine | 308070 78678 73016 62285 68837 74798 72014 310878 |

Dies over the 3 mV limit or flagged by the search, by corner (first ten of each):

- tt: 0 dies
- ss_cold: 0 dies
- ss_hot: 0 dies
- ff_hot: 0 dies
