# ----------------------------------------------------------------------
# figures.py  Figures of the model from one parameter file
# ----------------------------------------------------------------------
import math

import numpy as np

from . import additive
from .parameters import ModelError, Parameters, check

SEED            = 1
SIGMA_INSTANCES = 4096
HD_INSTANCES    = 64
FS_PER_PS       = 1000.0

NOTE = ("note: every figure is from the additive-delay model, and jitter_est_fs, "
        "race_jitter_est_fs and noise_flip_percent are estimates from .noise")


def evaluate(parameters, seed=SEED, deltas_path=None):
    """Figures in print order from checked parameters or the file's mapping.

    deltas_path, when given, receives the drawn all-zero differences.
    """
    if not isinstance(parameters, Parameters):
        parameters = check(parameters)
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ModelError(f"seed must be a non-negative integer, got {seed!r}")
    rng = np.random.default_rng(seed)
    model = additive.fit(parameters)
    drawn = additive.draw(model, SIGMA_INSTANCES, rng)

    # all-zero spread, without the arbiter offset as path_mismatch sees it
    zero = additive.race(drawn.launch, drawn.passes, drawn.crosses, 0)
    sigma = float(zero.std(ddof=1))
    if not sigma > 0:
        raise ModelError("the drawn all-zero differences have no spread")

    # every challenge on the first instances
    chosen = drawn.first(HD_INSTANCES)
    margins = additive.races(chosen) - chosen.offsets[:, None]
    bits = margins > 0

    errors = additive.prediction_errors(parameters)
    predict_rms = float(np.sqrt(np.mean(errors ** 2)))
    race_jitter = float(additive.race_jitter_fs(parameters.stage_jitter_fs))

    figures = {
        "sigma_ps":            sigma,
        "hd_percent":          additive.hd_percent(bits),
        "uniformity_percent":  additive.uniformity_percent(bits),
        "arbiter_offset_ps":   model.offset_sigma,
        "offset_mean_ps":      model.offset_mean,
        "offset_mean_abs_ps":  abs(model.offset_mean),
        "predict_rms_ps":      predict_rms,
        "predict_ratio":       predict_rms / sigma,
        "jitter_est_fs":       parameters.stage_jitter_fs,
        "race_jitter_est_fs":  race_jitter,
        "noise_flip_percent":  additive.noise_flip_percent(margins, race_jitter / FS_PER_PS),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite ({value})")

    if deltas_path is not None:
        write_deltas(deltas_path, zero, parameters, seed)
    return figures


def write_deltas(path, deltas, parameters, seed):
    header = (f"# all-zero path difference in ps from the model, {len(deltas)} drawn instances, "
              f"corner {parameters.corner}, {parameters.netlist}, seed {seed}")
    lines = [header] + [f"{delta:.6f}" for delta in deltas]
    try:
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        raise ModelError(f"cannot write {path}: {error.strerror or error}") from error
