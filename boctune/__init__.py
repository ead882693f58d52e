"""Measurements and estimates for the boctune VCO benches."""
