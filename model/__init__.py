"""Measurements, trim procedure and equations of the band-pass channel."""
