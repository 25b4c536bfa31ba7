"""Reset values of the trim codes, one (coarse, fine) pair for each slice from the lowest trip up."""

# Found by the trim bench's search at tt without mismatch
# (signoff sim signoff/rhotrim.toml trim --corner tt --samples 0, 2026-12-19).
# That run had one replica follower on F8 rather than three, which leaves the nominal circuit the same.
DEFAULT_CODES = [(6, 3), (7, 0), (7, 2), (7, 4), (8, 0), (8, 3), (8, 4)]

# Codes of the pair in the 4-bit mode, found by the shift bench's search on the model at tt without
# mismatch, with its noisy votes (signoff sim signoff/rhotrim.toml shift --corner tt, circuits of the
# 4-bit macro, 2026-12-21). The 4-bit staircase ties them to its two macros.
SHIFTED_CODES = {
    -1: [(5, 4), (6, 1), (6, 2), (6, 4), (7, 2), (7, 3), (8, 0)],
    1: [(6, 4), (7, 2), (7, 3), (8, 0), (8, 2), (8, 4), (9, 1)],
}


def code_nets(codes=DEFAULT_CODES):
    """Tie-cell nets for the code pins of rhotrim_analog, COARSEk_0..3 then FINEk_0..3 for each slice."""
    nets = []
    for coarse, fine in codes:
        for value in (coarse, fine):
            nets += ["code_hi" if value >> bit & 1 else "code_lo" for bit in range(4)]
    return nets
