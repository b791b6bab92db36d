"""Measurements and models for the kemslewmod delta-sigma modulator."""
