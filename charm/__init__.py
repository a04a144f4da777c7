"""Measurement code and model for the CHARM bandgap reference."""
