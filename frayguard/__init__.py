"""Ageing-aware re-characterisation of sky130 standard cells."""
