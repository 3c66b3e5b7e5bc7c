# ----------------------------------------------------------------------
# test_model.py  Known answers for the additive-delay model
# ----------------------------------------------------------------------
import dataclasses
import json
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import model
from model import additive

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
SMALL  = CASES / "model_parameters.json"
EIGHT  = CASES / "model_eight_copies.json"
STAGES = 16

FIGURES = ("sigma_ps", "hd_percent", "uniformity_percent", "arbiter_offset_ps",
           "offset_mean_ps", "offset_mean_abs_ps", "predict_rms_ps", "predict_ratio",
           "jitter_est_fs", "race_jitter_est_fs", "noise_flip_percent")


def stages(**terms):
    """Sixteen zero differences except the stages given as p0=..., x1=..."""
    passes, crosses = np.zeros(STAGES), np.zeros(STAGES)
    for name, value in terms.items():
        (passes if name[0] == "p" else crosses)[int(name[1:])] = value
    return passes, crosses


def build_copy(launch, passes, crosses, challenge, negate=True):
    """A copy whose races follow the equations, or drop the crossing negation."""
    zero, one = [launch], [launch]
    for stage in range(STAGES):
        zero.append(zero[-1] + passes[stage])
        one.append(-one[-1] + crosses[stage])
    mixed = launch
    for stage in range(STAGES):
        if (challenge >> stage) & 1:
            mixed = (-mixed if negate else mixed) + crosses[stage]
        else:
            mixed = mixed + passes[stage]
    return model.Copy(zero_launch_ps=launch, zero_ps=np.array(zero[1:]),
                      one_launch_ps=launch, one_ps=np.array(one[1:]),
                      mixed_challenge=challenge, mixed_launch_ps=launch, mixed_ps=mixed)


def small_mapping():
    return json.loads(SMALL.read_text())


# ----------------------------------------------------------------------
# Race equations
# ----------------------------------------------------------------------

# launch 3, p0 = 2, x0 = -5, p1 = 4, x1 = 7, later stages zero
#   challenge 0b00: 3 + 2 = 5, then 5 + 4 = 9
#   challenge 0b01: -3 - 5 = -8, then -8 + 4 = -4
#   challenge 0b10: 3 + 2 = 5, then -5 + 7 = 2
#   challenge 0b11: -3 - 5 = -8, then 8 + 7 = 15
TWO_STAGE = {0b00: 9.0, 0b01: -4.0, 0b10: 2.0, 0b11: 15.0}


@pytest.mark.parametrize("challenge, delta", sorted(TWO_STAGE.items()))
def test_two_stages_by_hand(challenge, delta):
    passes, crosses = stages(p0=2.0, x0=-5.0, p1=4.0, x1=7.0)
    assert model.race(3.0, passes, crosses, challenge) == pytest.approx(delta)


def test_two_stages_vectorised_by_hand():
    passes, crosses = stages(p0=2.0, x0=-5.0, p1=4.0, x1=7.0)
    instances = model.Instances(np.array([3.0]), passes[None], crosses[None], np.zeros(1))
    challenges = sorted(TWO_STAGE)
    deltas = model.races(instances, challenges)[0]
    assert deltas == pytest.approx([TWO_STAGE[challenge] for challenge in challenges])


@pytest.mark.parametrize("stage", [0, 7, 15])
def test_crossed_stage_negates_the_incoming_difference(stage):
    passes, crosses = np.zeros(STAGES), np.zeros(STAGES)
    assert model.race(5.0, passes, crosses, 1 << stage) == pytest.approx(-5.0)
    assert model.race(-5.0, passes, crosses, 1 << stage) == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(0, 15), (7, 8), (3, 12)])
def test_two_crossed_stages_restore_the_sign(first, second):
    passes, crosses = np.zeros(STAGES), np.zeros(STAGES)
    assert model.race(5.0, passes, crosses, (1 << first) | (1 << second)) == pytest.approx(5.0)


def test_vectorised_matches_the_recurrence():
    rng = np.random.default_rng(3)
    count = 5
    instances = model.Instances(rng.normal(0, 3, count), rng.normal(0, 13, (count, STAGES)),
                                rng.normal(0, 13, (count, STAGES)), np.zeros(count))
    challenges = [0, 0xFFFF, 0x5A3C, 0x8001, 0x1234]
    table = model.races(instances, challenges)
    for column, challenge in enumerate(challenges):
        expected = model.race(instances.launch, instances.passes, instances.crosses, challenge)
        assert table[:, column] == pytest.approx(expected)


def test_weights_of_all_pass_and_all_cross():
    rows = model.weights([0, 0xFFFF])
    assert rows[0] == pytest.approx([1.0] + [1.0] * STAGES + [0.0] * STAGES)
    # sixteen negations leave the launch positive, and stage i sees 15 - i of them
    after = [(-1.0) ** (15 - stage) for stage in range(STAGES)]
    assert rows[1] == pytest.approx([1.0] + [0.0] * STAGES + after)


def test_challenge_out_of_range_fails():
    passes, crosses = np.zeros(STAGES), np.zeros(STAGES)
    with pytest.raises(model.ModelError):
        model.race(0.0, passes, crosses, 1 << 16)
    with pytest.raises(model.ModelError):
        model.race(0.0, passes[:15], crosses[:15], 0)


# ----------------------------------------------------------------------
# Stage terms and prediction
# ----------------------------------------------------------------------

def test_stage_terms_of_the_first_stage_by_hand():
    copy = model.load(SMALL).copies[0]
    launch, passes, crosses = model.stage_terms(copy)
    # launches 1.5 and 0.5 average to 1.0, Z0 = 12 so p0 = 12 - 1.5,
    # O0 = -7 so x0 = -7 + 0.5, and p1 = -3 - 12, x1 = 15 - 7
    assert launch == pytest.approx(1.0)
    assert passes[:2] == pytest.approx([10.5, -15.0])
    assert crosses[:2] == pytest.approx([-6.5, 8.0])


def test_stage_terms_recover_known_differences():
    rng = np.random.default_rng(11)
    passes, crosses = rng.normal(0, 13, STAGES), rng.normal(0, 13, STAGES)
    copy = build_copy(2.5, passes, crosses, 0x5A3C)
    launch, found_passes, found_crosses = model.stage_terms(copy)
    assert launch == pytest.approx(2.5)
    assert found_passes == pytest.approx(passes)
    assert found_crosses == pytest.approx(crosses)


def test_exact_copies_predict_their_mixed_race():
    rng = np.random.default_rng(12)
    copies = [build_copy(rng.normal(0, 3), rng.normal(0, 13, STAGES), rng.normal(0, 13, STAGES),
                         challenge) for challenge in (0x5A3C, 0xC3A5)]
    parameters = model.Parameters("tt", "extracted core", tuple(copies), np.array([0.0, 1.0]), 50.0)
    assert np.max(np.abs(model.prediction_errors(parameters))) < 1e-9
    assert model.evaluate(parameters)["predict_rms_ps"] < 1e-9


def test_dropped_negation_is_not_predicted():
    rng = np.random.default_rng(12)
    copies = [build_copy(rng.normal(0, 3), rng.normal(0, 13, STAGES), rng.normal(0, 13, STAGES),
                         challenge, negate=False) for challenge in (0x5A3C, 0xC3A5)]
    parameters = model.Parameters("tt", "extracted core", tuple(copies), np.array([0.0, 1.0]), 50.0)
    figures = model.evaluate(parameters)
    assert figures["predict_rms_ps"] > 10.0
    assert figures["predict_ratio"] > 0.2


def test_prediction_error_by_hand():
    # launch 1, p0 = 2, x1 = 3, challenge 0b10: 1 + 2 = 3, then -3 + 3 = 0
    passes, crosses = stages(p0=2.0, x1=3.0)
    copy = build_copy(1.0, passes, crosses, 0b10)
    measured = dataclasses.replace(copy, mixed_ps=0.75)
    parameters = model.Parameters("tt", "schematic", (copy, measured), np.array([0.0, 1.0]), 50.0)
    assert model.prediction_errors(parameters) == pytest.approx([0.0, 0.75])


# ----------------------------------------------------------------------
# Fit and draw
# ----------------------------------------------------------------------

def test_fit_of_the_small_case():
    parameters = model.load(SMALL)
    fitted = model.fit(parameters)
    # launches (1.5 + 0.5) / 2 = 1 and (-2 - 3) / 2 = -2.5
    assert fitted.launch_mean == pytest.approx(-0.75)
    assert fitted.launch_sigma == pytest.approx(3.5 / math.sqrt(2))
    # offsets -1, -2, -4 lie 4/3, 1/3 and -5/3 from -7/3, so the variance is (42/9) / 2
    assert fitted.offset_mean == pytest.approx(-7 / 3)
    assert fitted.offset_sigma == pytest.approx(math.sqrt(7 / 3))

    zero = np.array([[copy.zero_launch_ps, *copy.zero_ps] for copy in parameters.copies])
    one = np.array([[copy.one_launch_ps, *copy.one_ps] for copy in parameters.copies])
    passes = np.diff(zero, axis=1)
    crosses = one[:, 1:] + one[:, :-1]
    for parity in (0, 1):
        pairs = np.stack([passes[:, parity::2].ravel(), crosses[:, parity::2].ravel()])
        assert fitted.stage_mean[parity] == pytest.approx(pairs.mean(axis=1))
        assert fitted.stage_covariance[parity] == pytest.approx(np.cov(pairs))


def test_draw_follows_the_fit():
    fitted = additive.Fit(launch_mean=1.0, launch_sigma=2.0,
                          stage_mean=np.array([[0.5, -0.5], [2.0, 3.0]]),
                          stage_covariance=np.array([[[100.0, 50.0], [50.0, 100.0]],
                                                     [[25.0, -10.0], [-10.0, 16.0]]]),
                          offset_mean=-1.0, offset_sigma=1.5)
    drawn = model.draw(fitted, 20000, np.random.default_rng(5))
    assert drawn.launch.mean() == pytest.approx(1.0, abs=0.05)
    assert drawn.launch.std() == pytest.approx(2.0, rel=0.02)
    assert drawn.offsets.mean() == pytest.approx(-1.0, abs=0.05)
    assert drawn.offsets.std() == pytest.approx(1.5, rel=0.02)
    for parity in (0, 1):
        pairs = np.stack([drawn.passes[:, parity::2].ravel(), drawn.crosses[:, parity::2].ravel()])
        assert pairs.mean(axis=1) == pytest.approx(fitted.stage_mean[parity], abs=0.1)
        assert np.cov(pairs) == pytest.approx(fitted.stage_covariance[parity], rel=0.03, abs=0.5)


def test_sigma_of_the_small_case():
    fitted = model.fit(model.load(SMALL))
    # all-zero difference: the launch and sixteen pass differences, eight of each parity
    expected = math.sqrt(fitted.launch_sigma ** 2 + 8 * fitted.stage_covariance[0, 0, 0]
                         + 8 * fitted.stage_covariance[1, 0, 0])
    assert model.evaluate(model.load(SMALL))["sigma_ps"] == pytest.approx(expected, rel=0.04)


def test_fixed_seed_repeats():
    parameters = model.load(SMALL)
    assert model.evaluate(parameters, seed=4) == model.evaluate(parameters, seed=4)
    assert model.evaluate(parameters, seed=4)["sigma_ps"] != model.evaluate(parameters, seed=5)["sigma_ps"]


# ----------------------------------------------------------------------
# Response figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("offset, ones", [(10.0, 15.866), (-10.0, 84.134), (0.0, 50.0)])
def test_arbiter_offset_biases_uniformity(offset, ones):
    # difference N(0, 10 ps) against an offset of one sigma leaves Phi(-1) ones
    deltas = np.random.default_rng(8).normal(0.0, 10.0, (1, 400000))
    bits = model.responses(deltas, np.array([offset]))
    assert model.uniformity_percent(bits) == pytest.approx(ones, abs=0.25)


def test_top_path_first_reads_one():
    assert model.responses(np.array([[3.0, -3.0, 1.0]]), np.array([2.0])).tolist() == [[True, False, False]]


def test_hd_of_identical_and_mirrored_instances():
    bits = np.random.default_rng(9).random((1, 1000)) > 0.5
    assert model.hd_percent(np.vstack([bits, bits, bits])) == 0.0
    assert model.hd_percent(np.vstack([bits, ~bits])) == 100.0


def test_hd_of_unequal_pairs():
    # pairs differ in 1, 2 and 1 of 4 challenges: 4 / 12
    bits = np.array([[0, 0, 0, 0], [0, 0, 0, 1], [0, 0, 1, 1]], dtype=bool)
    assert model.hd_percent(bits) == pytest.approx(100.0 / 3)
    assert model.hd_percent(bits[::-1]) == pytest.approx(100.0 / 3)


def test_hd_needs_two_instances():
    with pytest.raises(model.ModelError):
        model.hd_percent(np.zeros((1, 8), dtype=bool))
    with pytest.raises(model.ModelError):
        model.uniformity_percent(np.zeros((2, 0), dtype=bool))


@pytest.mark.parametrize("margin, flip", [
    (0.0, 50.0),                          # q = 0.5, 2 q (1 - q) = 0.5
    (0.3, 26.6968), (-0.3, 26.6968),      # q = Phi(-1) = 0.158655
    (0.6, 4.4468),                        # q = Phi(-2) = 0.022750
])
def test_noise_flip_of_a_known_margin(margin, flip):
    assert model.noise_flip_percent(np.array([margin]), 0.3) == pytest.approx(flip, rel=1e-4)


def test_noise_flip_of_gaussian_margins():
    # with margins N(0, S) and jitter s << S the flip rate tends to
    # f(0) 2 s / sqrt(pi) = sqrt(2) s / (pi S)
    margins = np.random.default_rng(10).normal(0.0, 10.0, 1000000)
    assert model.noise_flip_percent(margins, 0.5) == pytest.approx(100 * math.sqrt(2) * 0.5 / (math.pi * 10), rel=0.03)


def test_noise_flip_needs_jitter():
    with pytest.raises(model.ModelError):
        model.noise_flip_percent(np.array([1.0]), 0.0)


def test_race_jitter_of_two_paths_of_seventeen_edges():
    assert model.race_jitter_fs(50.0) == pytest.approx(50.0 * math.sqrt(34))


# ----------------------------------------------------------------------
# Whole evaluation
# ----------------------------------------------------------------------

def test_figures_of_the_eight_copy_case():
    figures = model.evaluate(model.load(EIGHT))
    assert tuple(figures) == FIGURES
    assert all(math.isfinite(value) for value in figures.values())
    assert 40.0 < figures["hd_percent"] < 60.0
    assert 35.0 < figures["uniformity_percent"] < 65.0
    # the case adds 1 ps of error to each mixed race
    assert 0.5 < figures["predict_rms_ps"] < 2.0
    assert figures["predict_ratio"] == pytest.approx(figures["predict_rms_ps"] / figures["sigma_ps"])
    assert figures["jitter_est_fs"] == 50.0
    assert figures["race_jitter_est_fs"] == pytest.approx(50.0 * math.sqrt(34))
    # fs to ps: sqrt(2) s / (pi S) with s the race jitter and S about sigma
    expected = 100 * math.sqrt(2) * figures["race_jitter_est_fs"] / 1000 / (math.pi * figures["sigma_ps"])
    assert figures["noise_flip_percent"] == pytest.approx(expected, rel=0.25)


def test_offset_figures_of_the_small_case():
    figures = model.evaluate(model.load(SMALL))
    assert figures["arbiter_offset_ps"] == pytest.approx(math.sqrt(7 / 3))
    assert figures["offset_mean_ps"] == pytest.approx(-7 / 3)
    assert figures["offset_mean_abs_ps"] == pytest.approx(7 / 3)


@pytest.mark.parametrize("offsets, low, high", [
    ([150.0, 151.0, 152.0], 0.0, 5.0),
    ([-150.0, -151.0, -152.0], 95.0, 100.0),
])
def test_drawn_offsets_bias_the_responses(offsets, low, high):
    # about 2.7 sigma of the small case's difference
    mapping = small_mapping()
    mapping["arbiter_offsets_ps"] = offsets
    assert low <= model.evaluate(mapping)["uniformity_percent"] <= high


def test_evaluate_takes_the_mapping():
    assert model.evaluate(small_mapping()) == model.evaluate(model.load(SMALL))


def test_spreadless_stages_fail():
    mapping = small_mapping()
    for copy in mapping["copies"]:
        copy.update(zero_launch_ps=0.0, one_launch_ps=0.0, zero_ps=[0.0] * STAGES, one_ps=[0.0] * STAGES)
    with pytest.raises(model.ModelError, match="spread"):
        model.evaluate(mapping)


# ----------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("model_garbled.json", "not JSON"),
    ("model_truncated.json", "not JSON"),
    ("model_absent.json", "cannot read"),
    ("model_short_list.json", r"copies\[0\].zero_ps must hold 16"),
    ("model_nan.json", "not finite"),
])
def test_bad_parameter_files_fail(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.load(CASES / name)


@pytest.mark.parametrize("change, message", [
    (lambda mapping: mapping.pop("stage_jitter_fs"), "lacks stage_jitter_fs"),
    (lambda mapping: mapping["copies"][1].pop("one_ps"), "lacks one_ps"),
    (lambda mapping: mapping.update(copies=mapping["copies"][:1]), "at least 2"),
    (lambda mapping: mapping.update(arbiter_offsets_ps=[1.0]), "at least 2"),
    (lambda mapping: mapping.update(stage_jitter_fs=0.0), "positive"),
    (lambda mapping: mapping.update(stage_jitter_fs=True), "must be a number"),
    (lambda mapping: mapping["copies"][0].update(mixed_challenge=65536), "0 to 65535"),
    (lambda mapping: mapping["copies"][0].update(mixed_challenge=3.0), "integer"),
    (lambda mapping: mapping["copies"][0]["one_ps"].append(1.0), "must hold 16"),
    (lambda mapping: mapping["copies"][0]["one_ps"].__setitem__(3, "4.0"), "must be a number"),
    (lambda mapping: mapping.update(extra=1), "unknown keys extra"),
    (lambda mapping: mapping.update(corner=""), "corner"),
])
def test_bad_fields_fail(change, message):
    mapping = small_mapping()
    change(mapping)
    with pytest.raises(model.ModelError, match=message):
        model.check(mapping)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_line_prints_every_figure(tmp_path):
    deltas = tmp_path / "deltas.txt"
    result = run(SMALL, "--deltas", deltas)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("note:") and ".noise" in lines[0]
    names = [line.split(" = ")[0] for line in lines[1:]]
    assert tuple(names) == FIGURES
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines[1:])

    written = deltas.read_text().splitlines()
    assert written[0].startswith("#")
    values = np.array([float(line) for line in written[1:]])
    assert len(values) == 4096
    sigma = float(lines[1].split(" = ")[1])
    assert values.std(ddof=1) == pytest.approx(sigma, rel=1e-4)


@pytest.mark.parametrize("arguments", [
    (CASES / "model_absent.json",),
    (CASES / "model_truncated.json",),
    (SMALL, "--seed", "x"),
    (),
])
def test_command_line_fails_with_a_message(arguments):
    result = run(*arguments)
    assert result.returncode == 1
    assert result.stderr.strip()
    assert " = " not in result.stdout
