# Corner figures of the logic bench's model dies, typed from the printouts of
# `signoff sim signoff/rhotrim.toml trim --corner NAME --samples 0` (2026-12-20, no mismatch):
# the body-effect fit, the bottom, centre and top taps of the ladder and the string, and each slice's
# fitted offset at the default codes.

[[corner]]
name = "tt"
source_gate_0 = 0.5310
gamma = 0.3542
two_phi = 0.9157
ladder = [0.15245, 0.20001, 0.24833]
string = [0.69134, 0.73092, 0.77052]
offsets_mv = [0.044, -0.136, -0.124, 0.082, 0.058, -0.088, 0.103]

[[corner]]
name = "ss_cold"
source_gate_0 = 0.5723
gamma = 0.3472
two_phi = 1.0328
ladder = [0.15247, 0.20001, 0.24810]
string = [0.73318, 0.77222, 0.81136]
offsets_mv = [-0.278, -0.265, -0.208, -0.195, -0.302, -0.310, -0.358]

[[corner]]
name = "ss_hot"
source_gate_0 = 0.5300
gamma = 0.3539
two_phi = 0.8153
ladder = [0.15258, 0.20001, 0.24796]
string = [0.69067, 0.72992, 0.76915]
offsets_mv = [-0.052, -0.266, -0.230, -0.240, -0.212, -0.342, -0.065]

[[corner]]
name = "ff_hot"
source_gate_0 = 0.4695
gamma = 0.3584
two_phi = 0.7708
ladder = [0.15253, 0.20001, 0.24852]
string = [0.63003, 0.66945, 0.70899]
offsets_mv = [0.500, 0.189, 0.194, 0.624, 0.239, -0.017, 0.198]
