"""Measurement and model code of the imara-pulse current-to-frequency converter."""
