"""Sizing tool for switched-capacitor biquad cascades on IHP SG13G2."""
