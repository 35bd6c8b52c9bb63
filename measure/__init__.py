"""Measurement scripts of the benches: one figure a function, numpy only."""
