"""flint-cv: sky130 device tables, pin capacitance and Liberty from ngspice."""

__version__ = "0.1.0"
