"""everystate_leakwatch: per-state leakage characterisation of sky130 hd cells in ngspice."""
__version__ = "0.1.0"
