"""Measurements on the bolsterclamp ngspice benches."""
