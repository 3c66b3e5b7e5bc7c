# ----------------------------------------------------------------------
# test_stimulus.py  Response timing of the generated drive
# ----------------------------------------------------------------------
import re

import pytest

from guessrace import stimulus

BENCHES = ("function", "reliability", "hd", "current")
RESPONSES = 32
TOLERANCE = 1e-15


def include(bench):
    return (stimulus.OUT / f"{bench}.inc").read_text()


def pwl_points(text, name):
    """Times in s and high flags of one PWL source of an include."""
    match = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE)
    assert match, f"no PWL source {name}"
    words = match.group(1).split()
    times = [float(word.rstrip("n")) * 1e-9 for word in words[0::2]]
    return list(zip(times, [word != "0" for word in words[1::2]]))


def edges(points):
    """Times at which a PWL source starts to rise and to fall."""
    rises, falls = [], []
    for (time, level), (_, following) in zip(points, points[1:]):
        if following and not level:
            rises.append(time)
        if level and not following:
            falls.append(time)
    return rises, falls


def aggressor_period():
    deck = (stimulus.ROOT / "benches" / "reliability.sp").read_text()
    match = re.search(r"^\.func\s+agg_wrap\(x\)\s+\{x - (\S+) \* floor\(x / (\S+)\)\}$", deck, re.MULTILINE)
    assert match and match.group(1) == match.group(2)
    return float(match.group(1)) * 1e-9


def phase_gaps(period, aggressor):
    """Sorted aggressor phases at each launch, as gaps around the cycle."""
    phases = sorted((index * period / aggressor) % 1.0 for index in range(RESPONSES))
    return [b - a for a, b in zip(phases, phases[1:])] + [1.0 - phases[-1] + phases[0]]


# ----------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_committed_includes_are_generated(bench):
    assert include(bench) == stimulus.include_text(bench)


def test_reliability_timing_parameters():
    text = include("reliability")
    timing = stimulus.BENCH_TIMING["reliability"]
    for name in ("period", "launch_high", "first_launch"):
        match = re.search(rf"^\.param\s+{name}\s+=\s+(\S+)n$", text, re.MULTILINE)
        assert float(match.group(1)) * 1e-9 == pytest.approx(getattr(timing, name), abs=TOLERANCE)
        assert re.search(rf"^\.csparam\s+{name}\s+=\s+{{{name}}}$", text, re.MULTILINE)


def test_other_benches_keep_the_response_clock():
    for bench in ("function", "hd", "current"):
        assert ".param" not in include(bench)
        rises, _ = edges(pwl_points(include(bench), "vlaunch"))
        assert rises[1] - rises[0] == pytest.approx(100e-9, abs=TOLERANCE)


# ----------------------------------------------------------------------
# Launches and challenges
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_every_launch_lies_on_its_period(bench):
    timing = stimulus.BENCH_TIMING.get(bench, stimulus.CLOCK)
    rises, falls = edges(pwl_points(include(bench), "vlaunch"))
    assert len(rises) == len(falls) == len(stimulus.challenges(bench))
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        assert rise == pytest.approx(stimulus.launch_time(index, timing), abs=TOLERANCE)
        assert fall - rise == pytest.approx(timing.launch_high, abs=TOLERANCE)


@pytest.mark.parametrize("bench", BENCHES)
def test_challenges_change_only_while_launch_is_low(bench):
    # VREG must settle after a change for no less time than under the clock
    timing = stimulus.BENCH_TIMING.get(bench, stimulus.CLOCK)
    quiet = stimulus.CLOCK.period - stimulus.CLOCK.challenge_after_launch
    text = include(bench)
    rises, falls = edges(pwl_points(text, "vlaunch"))
    changes = []
    for stage in range(stimulus.STAGES):
        if re.search(rf"^vc{stage} \S+ 0 pwl", text, re.MULTILINE):
            rising, falling = edges(pwl_points(text, f"vc{stage}"))
            changes += rising + falling
    assert changes
    for change in changes:
        before = max(fall for fall in falls if fall < change)
        after = min(rise for rise in rises if rise > change)
        assert change - before == pytest.approx(timing.challenge_after_launch - timing.launch_high,
                                                 abs=TOLERANCE)
        assert after - change >= quiet - TOLERANCE


def test_reliability_is_faster_than_the_clock_with_the_same_challenges():
    timing = stimulus.BENCH_TIMING["reliability"]
    assert timing.period < stimulus.CLOCK.period
    assert len(stimulus.challenges("reliability")) == RESPONSES


# ----------------------------------------------------------------------
# Aggressor phase
# ----------------------------------------------------------------------

def test_aggressor_is_97_mhz():
    assert 1.0 / aggressor_period() == pytest.approx(97e6, rel=1e-4)


def test_reliability_steps_the_aggressor_phase_without_repeating():
    gaps = phase_gaps(stimulus.BENCH_TIMING["reliability"].period, aggressor_period())
    assert min(gaps) > 0.5 / RESPONSES
    assert max(gaps) < 2.5 / RESPONSES


def test_response_clock_nearly_repeats_the_aggressor_phase():
    # 100 ns is 9.70 aggressor cycles, so the phase comes back every ten
    # responses to within 0.3% of a cycle
    gaps = phase_gaps(stimulus.CLOCK.period, aggressor_period())
    assert min(gaps) < 0.01
