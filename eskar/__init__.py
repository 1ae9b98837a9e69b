"""Measurement code of the eskar SAR ADC benches."""
