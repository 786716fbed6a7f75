"""Measurements on ngspice results for the lugmix benches."""
