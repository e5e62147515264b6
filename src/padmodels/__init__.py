"""IO pad Liberty and IBIS models characterised with ngspice."""

__version__ = "0.1.0"
