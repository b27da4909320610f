"""Sizing, layout and sign-off of the SG13G2 vector modulator."""

CELL = "vector_modulator"
