"""Frequencies and logic buses that the benches share."""

LO_HZ = 2.45e9
RF_HZ = 2.455e9
IF_HZ = RF_HZ - LO_HZ
LO_PERIOD = 1.0 / LO_HZ

# search clock
CLOCK_PERIOD = 50e-9

# analog nodes of the controller's buses, most significant bit first
CODE_BITS = [f"v(code{bit})" for bit in range(5, -1, -1)]
TRIM_BITS = [f"v(trim{bit})" for bit in range(5, -1, -1)]
