"""Measurements, trim procedure and model of the north-rail regulator."""
