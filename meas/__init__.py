# ------------------------------------------------------------
# __init__.py : measurement package for pudu-rx benches
# ------------------------------------------------------------
"""Measurement helpers: raw files, signals, I/Q phase, validity, noise, wake."""
