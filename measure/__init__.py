# ============================================================================
# measure            RF figures from sicboost bench output
# ============================================================================
"""S-parameter, stability and band figures for the sicboost benches."""


class MeasurementError(Exception):
    """Input that cannot give a figure: missing, garbled or undefined."""
