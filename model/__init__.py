"""Behavioural model of the ctdsm loop."""
