"""Measurements for the lumpless-balun-mixer benches."""
