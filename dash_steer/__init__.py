"""Measurement code of the dash-steer benches."""
