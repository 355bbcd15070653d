"""Sizing tool for switched-capacitor biquad cascades on IHP SG13G2."""
import os

# SLSQP's last digits follow the BLAS thread count, so the committed design files are made on one thread
# whatever the caller's environment says. This only holds where numpy is not loaded yet.
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"
# They also follow the vector kernels that numpy and OpenBLAS pick for the host, so both are held to AVX2
# ones: an AVX-512 host moves the coefficients in their eighth digit.
os.environ["NPY_DISABLE_CPU_FEATURES"] = "X86_V4 AVX512_ICL AVX512_SPR"
os.environ["OPENBLAS_CORETYPE"] = "Haswell"
