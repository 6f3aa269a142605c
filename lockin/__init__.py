"""Measurement and model code of the lock-in receiver."""
