# ----------------------------------------------------------------------
# __init__.py  Additive-delay model of the guess-race PUF
# ----------------------------------------------------------------------
import os

# One BLAS thread unless the caller set its own. The products are small,
# and OpenBLAS otherwise spins up a thread a core on a shared machine.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

from .additive import (Fit, Instances, draw, fit, hd_percent, noise_flip_percent,  # noqa: E402
                       prediction_errors, race, race_jitter_fs, races, responses,
                       stage_terms, uniformity_percent, weights)
from .figures import NOTE, SEED, evaluate  # noqa: E402
from .parameters import Copy, ModelError, Parameters, check, load  # noqa: E402
