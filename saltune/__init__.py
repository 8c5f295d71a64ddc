"""Sizing, measurement and trim code of the saltune lowpass."""
