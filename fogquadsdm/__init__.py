"""Measurements for the fogquadsdm quadrature band-pass modulator."""
