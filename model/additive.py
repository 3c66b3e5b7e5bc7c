# ----------------------------------------------------------------------
# additive.py  Additive-delay equations of the race
# ----------------------------------------------------------------------
import dataclasses

import numpy as np
from scipy import special

from .parameters import CHALLENGE_LIMIT, STAGES, ModelError

PARITIES       = 2
ALL_CHALLENGES = np.arange(CHALLENGE_LIMIT)


# ----------------------------------------------------------------------
# One race
# ----------------------------------------------------------------------

def challenge_bits(challenges):
    """Bit i of each challenge, the setting of stage i (1 crosses)."""
    challenges = np.asarray(challenges, dtype=np.int64)
    if np.any(challenges < 0) or np.any(challenges >= CHALLENGE_LIMIT):
        raise ModelError(f"challenges must be 0 to {CHALLENGE_LIMIT - 1}")
    return (challenges[..., None] >> np.arange(STAGES)) & 1


def race(launch, passes, crosses, challenge):
    """Path difference after the last stage, in ps.

    launch, passes[..., i] and crosses[..., i] may carry leading instance
    axes, and every instance races the same challenge.
    """
    passes = np.asarray(passes, dtype=float)
    crosses = np.asarray(crosses, dtype=float)
    if passes.shape[-1:] != (STAGES,) or crosses.shape != passes.shape:
        raise ModelError(f"passes and crosses must hold {STAGES} stages each")
    settings = challenge_bits(int(challenge))

    delta = np.asarray(launch, dtype=float)
    for stage in range(STAGES):
        if settings[stage]:
            delta = -delta + crosses[..., stage]
        else:
            delta = delta + passes[..., stage]
    return delta


def stage_terms(copy):
    """Launch, pass and cross differences of one copy from its all-zero and all-one races."""
    zero = np.concatenate(([copy.zero_launch_ps], copy.zero_ps))
    one = np.concatenate(([copy.one_launch_ps], copy.one_ps))
    passes = zero[1:] - zero[:-1]
    crosses = one[1:] + one[:-1]
    launch = 0.5 * (copy.zero_launch_ps + copy.one_launch_ps)
    return launch, passes, crosses


def prediction_errors(parameters):
    """Measured less predicted difference of each copy's mixed race.

    A copy is predicted from its own all-zero and all-one races only.
    """
    errors = []
    for copy in parameters.copies:
        launch, passes, crosses = stage_terms(copy)
        errors.append(copy.mixed_ps - float(race(launch, passes, crosses, copy.mixed_challenge)))
    return np.array(errors)


# ----------------------------------------------------------------------
# Many races
# ----------------------------------------------------------------------

def weights(challenges):
    """Rows that turn (launch, passes, crosses) into the last difference.

    With s_j = 1 - 2 c_j and P_i the product of s_j over j > i, the last
    difference is launch P_-1 + sum over i of (p_i (1 - c_i) + x_i c_i) P_i.
    """
    settings = challenge_bits(challenges)
    signs = 1 - 2 * settings
    after = np.ones((len(settings), STAGES + 1))
    after[:, :STAGES] = np.cumprod(signs[:, ::-1], axis=1)[:, ::-1]
    return np.hstack([after[:, :1], (1 - settings) * after[:, 1:], settings * after[:, 1:]])


def races(instances, challenges=ALL_CHALLENGES):
    """Last difference of every instance (rows) on every challenge (columns)."""
    terms = np.column_stack([instances.launch, instances.passes, instances.crosses])
    return terms @ weights(challenges).T


# ----------------------------------------------------------------------
# Fit and draw
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Fit:
    launch_mean: float
    launch_sigma: float
    stage_mean: np.ndarray          # parity, (pass, cross)
    stage_covariance: np.ndarray    # parity, 2 x 2
    offset_mean: float
    offset_sigma: float


@dataclasses.dataclass(frozen=True)
class Instances:
    launch: np.ndarray
    passes: np.ndarray
    crosses: np.ndarray
    offsets: np.ndarray

    def first(self, count):
        return Instances(self.launch[:count], self.passes[:count],
                         self.crosses[:count], self.offsets[:count])


def fit(parameters):
    terms = [stage_terms(copy) for copy in parameters.copies]
    launches = np.array([launch for launch, _, _ in terms])
    passes = np.array([stage for _, stage, _ in terms])
    crosses = np.array([stage for _, _, stage in terms])

    # stage i sees a rising edge when i is even, so parities fit apart
    means, covariances = [], []
    for parity in range(PARITIES):
        pairs = np.column_stack([passes[:, parity::2].ravel(), crosses[:, parity::2].ravel()])
        means.append(pairs.mean(axis=0))
        covariances.append(np.cov(pairs, rowvar=False))

    offsets = parameters.arbiter_offsets_ps
    return Fit(
        launch_mean=float(launches.mean()),
        launch_sigma=float(launches.std(ddof=1)),
        stage_mean=np.array(means),
        stage_covariance=np.array(covariances),
        offset_mean=float(offsets.mean()),
        offset_sigma=float(offsets.std(ddof=1)),
    )


def _square_root(covariance):
    # eigh rather than Cholesky, because a pooled covariance can be
    # singular to rounding when pass and cross move together
    values, vectors = np.linalg.eigh(covariance)
    return vectors * np.sqrt(np.clip(values, 0.0, None))


def draw(model, count, rng):
    """Instances with independent stages, pass and cross of one stage correlated."""
    launch = model.launch_mean + model.launch_sigma * rng.standard_normal(count)
    passes = np.empty((count, STAGES))
    crosses = np.empty((count, STAGES))
    for parity in range(PARITIES):
        root = _square_root(model.stage_covariance[parity])
        pairs = model.stage_mean[parity] + rng.standard_normal((count, STAGES // 2, 2)) @ root.T
        passes[:, parity::2] = pairs[..., 0]
        crosses[:, parity::2] = pairs[..., 1]
    offsets = model.offset_mean + model.offset_sigma * rng.standard_normal(count)
    return Instances(launch, passes, crosses, offsets)


# ----------------------------------------------------------------------
# Response figures
# ----------------------------------------------------------------------

def responses(deltas, offsets):
    """1 where the top path leads by more than the arbiter offset."""
    return np.asarray(deltas) - np.asarray(offsets)[..., None] > 0


def _bit_matrix(bits, least_rows):
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[0] < least_rows or bits.shape[1] == 0:
        raise ModelError(f"responses must be at least {least_rows} instances by one challenge")
    return bits.astype(bool)


def uniformity_percent(bits):
    return 100.0 * float(_bit_matrix(bits, 1).mean())


def hd_percent(bits):
    """Mean pairwise Hamming distance between the rows, over every column."""
    bits = _bit_matrix(bits, 2)
    count, challenges = bits.shape
    ones = bits.sum(axis=0, dtype=np.int64)
    differing = int(np.sum(ones * (count - ones)))
    pairs = count * (count - 1) // 2
    return 100.0 * differing / (pairs * challenges)


def race_jitter_fs(stage_jitter_fs):
    """Two independent paths of sixteen stages and the launch split each."""
    return np.sqrt(2 * (STAGES + 1)) * stage_jitter_fs


def noise_flip_percent(margins, race_jitter_ps):
    """Expected flips of a noisy read against a noisy reference read."""
    if not race_jitter_ps > 0:
        raise ModelError(f"race jitter must be positive, got {race_jitter_ps}")
    wrong = special.ndtr(-np.abs(np.asarray(margins, dtype=float)) / race_jitter_ps)
    return 100.0 * float(np.mean(2 * wrong * (1 - wrong)))
