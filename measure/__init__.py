"""Measurements on the ngspice results of the Jasecho benches."""

import os

# One thread for NumPy's BLAS: signoff runs many benches side by side, and OpenBLAS starting a
# thread for every core cost about 1 s of CPU at each import, more than most measurements take.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
