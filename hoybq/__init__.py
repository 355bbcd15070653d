"""Sizing tool for switched-capacitor biquad cascades on IHP SG13G2."""
import os

# SLSQP's last digits follow the BLAS thread count, so the committed design files are made on one thread
# whatever the caller's environment says. This only holds where numpy is not loaded yet.
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"
