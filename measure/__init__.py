"""Figures the benches print, computed from ngspice output."""
