"""Measurements of the hydrant-lna benches."""
