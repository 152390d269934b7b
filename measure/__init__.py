"""Measurements of the ustpulse benches."""
