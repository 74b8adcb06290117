"""Measurements of hunpeak's simulations."""
