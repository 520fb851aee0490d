"""Measurement code of the converter benches."""
