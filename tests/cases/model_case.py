# ----------------------------------------------------------------------
# model_case.py  Types out the eight-copy model parameter case
# ----------------------------------------------------------------------
"""Run as `python3 tests/cases/model_case.py`.

The copies follow the additive equations, with stage differences of
13 ps sigma and pass-cross correlation 0.5, and each mixed race carries
a further 1 ps of error that the equations can not predict.
"""

import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import race  # noqa: E402

OUTPUT           = ROOT / "tests" / "cases" / "model_eight_copies.json"
SEED             = 7
COPIES           = 8
STAGES           = 16
STAGE_SIGMA_PS   = 13.0
CORRELATION      = 0.5
LAUNCH_SIGMA_PS  = 3.0
LAUNCH_REPEAT_PS = 0.3
MIXED_ERROR_PS   = 1.0
OFFSET_MEAN_PS   = 0.3
OFFSET_SIGMA_PS  = 1.5
OFFSETS          = 16
JITTER_FS        = 50.0
MIXED_CHALLENGES = (0x5A3C, 0xC3A5)

# pass and cross means of even and odd stages
STAGE_MEANS_PS = ((0.5, -0.4), (-0.3, 0.6))


def rounded(values):
    return [round(float(value), 4) for value in np.atleast_1d(values)]


def main():
    rng = np.random.default_rng(SEED)
    covariance = STAGE_SIGMA_PS ** 2 * np.array([[1.0, CORRELATION], [CORRELATION, 1.0]])

    copies = []
    for index in range(COPIES):
        launch = LAUNCH_SIGMA_PS * rng.standard_normal()
        pairs = np.array([rng.multivariate_normal(STAGE_MEANS_PS[stage % 2], covariance)
                          for stage in range(STAGES)])
        passes, crosses = pairs[:, 0], pairs[:, 1]
        split = LAUNCH_REPEAT_PS * rng.standard_normal()

        # every stage output of the all-zero and all-one races
        zero = [launch + split]
        one = [launch - split]
        for stage in range(STAGES):
            zero.append(zero[-1] + passes[stage])
            one.append(-one[-1] + crosses[stage])

        challenge = MIXED_CHALLENGES[index // 4]
        mixed_launch = launch + LAUNCH_REPEAT_PS * rng.standard_normal()
        mixed = race(mixed_launch, passes, crosses, challenge) + MIXED_ERROR_PS * rng.standard_normal()
        copies.append({
            "zero_launch_ps": rounded(zero[0])[0], "zero_ps": rounded(zero[1:]),
            "one_launch_ps": rounded(one[0])[0], "one_ps": rounded(one[1:]),
            "mixed_challenge": challenge, "mixed_launch_ps": rounded(mixed_launch)[0],
            "mixed_ps": rounded(mixed)[0],
        })

    offsets = rounded(OFFSET_MEAN_PS + OFFSET_SIGMA_PS * rng.standard_normal(OFFSETS))

    # a copy a line, so that the case reads in a diff
    lines = ['{', '  "corner": "tt",', '  "netlist": "extracted core",', '  "copies": [']
    lines.append(",\n".join(f"    {json.dumps(copy)}" for copy in copies))
    lines += ['  ],', f'  "arbiter_offsets_ps": {json.dumps(offsets)},',
              f'  "stage_jitter_fs": {JITTER_FS}', '}']
    OUTPUT.write_text("\n".join(lines) + "\n")

if __name__ == "__main__":
    main()
