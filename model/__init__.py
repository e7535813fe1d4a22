"""Verilog-A model of the chain and the bench that fits it to the transistors."""

import os

# One thread for NumPy's BLAS, as in the measure package: the bench runs beside other benches.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
