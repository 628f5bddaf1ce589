"""Metastability bench: balance point, resolution constant tau, T0 and clock-to-Q balance."""


class MetaError(RuntimeError):
    pass
