"""Measurement code for the image-reject mixer benches."""
