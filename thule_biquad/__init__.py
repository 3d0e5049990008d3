"""Measurements, trim procedure and fine law of the thule-biquad filter."""
