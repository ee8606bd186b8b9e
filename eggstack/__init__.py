"""Sizing tool for stacked current-reuse RF receivers on IHP SG13G2."""

__version__ = "0.1.0"
