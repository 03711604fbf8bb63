"""Figures computed from ngspice transient records of the mekrctune benches."""
