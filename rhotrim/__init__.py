"""Bench-side Python of the rhotrim converter: calibration search, trip bisection and code checks."""
