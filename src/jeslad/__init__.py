"""Sizes a segmented resistor DAC from its matching budget and proves the sizing on SKY130."""

__version__ = "0.1.0"

import os

# one thread per process: the tool runs its own work in parallel, and BLAS threads would fight it
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
