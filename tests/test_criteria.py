import pytest

from vetch.criteria import CriterionError, criterion, pushout_passes, pushout_percent, trial_passes
from vetch.spec import bench

PERCENT = 10.0
REFERENCES = {"Q": 300e-12, "Q_N": 250e-12}


def grown(reference, percent):
    return reference * (1 + percent / 100)


# TWO OUTPUTS

def test_two_output_pushout_takes_the_larger():
    for q_percent, q_n_percent in ((8.0, 12.0), (12.0, 8.0)):
        delays = {"Q": grown(REFERENCES["Q"], q_percent), "Q_N": grown(REFERENCES["Q_N"], q_n_percent)}
        assert pushout_percent(delays, REFERENCES) == pytest.approx(12.0, rel=1e-9)
        assert not pushout_passes(delays, REFERENCES, PERCENT)


def test_two_outputs_both_under_the_limit_pass():
    delays = {"Q": grown(REFERENCES["Q"], 8.0), "Q_N": grown(REFERENCES["Q_N"], 9.0)}
    assert pushout_percent(delays, REFERENCES) == pytest.approx(9.0, rel=1e-9)
    assert pushout_passes(delays, REFERENCES, PERCENT)


# ONE OUTPUT

@pytest.mark.parametrize("percent, passes", [(9.99, True), (10.01, False), (-3.0, True)])
def test_one_output_around_the_limit(percent, passes):
    references = {"Q": 228.95e-12}
    delays = {"Q": grown(references["Q"], percent)}
    assert pushout_percent(delays, references) == pytest.approx(percent, rel=1e-9)
    assert pushout_passes(delays, references, PERCENT) is passes


def test_one_output_by_hand():
    # (330 - 300) / 300
    assert pushout_percent({"Q": 330e-12}, {"Q": 300e-12}) == pytest.approx(10.0, rel=1e-12)


# BAD INPUT

@pytest.mark.parametrize("delays, references", [
    ({"Q": 300e-12}, {"Q_N": 300e-12}),
    ({"Q": 300e-12}, {"Q": 300e-12, "Q_N": 300e-12}),
    ({"Q": 300e-12, "Q_N": 300e-12}, {"Q": 300e-12}),
    ({}, {}),
])
def test_mismatched_outputs_raise(delays, references):
    with pytest.raises(CriterionError, match="do not match references"):
        pushout_percent(delays, references)


@pytest.mark.parametrize("reference", [0.0, -1e-12])
def test_reference_not_positive_raises(reference):
    with pytest.raises(CriterionError, match="Q_N: reference delay"):
        pushout_percent({"Q": 310e-12, "Q_N": 310e-12}, {"Q": 300e-12, "Q_N": reference})


# CRITERIA OF THE SPEC

def test_pushout_criterion_from_the_spec():
    assert criterion("pushout", bench()) == {"name": "pushout", "percent": 10.0, "settle_fraction": 0.1,
                                         "glitch_fraction": 0.1}


@pytest.mark.parametrize("value, refused", [(0.0, True), (1e-9, False), (0.999999, False), (1.0, True), (-0.1, True),
                                            ("0.1", True), (True, True), (None, True)])
def test_settle_fraction_limits(value, refused):
    spec = bench()
    spec["criteria"]["settle_fraction"] = value
    if value is None:
        del spec["criteria"]["settle_fraction"]
    if refused:
        with pytest.raises(CriterionError, match="settle_fraction"):
            criterion("pushout", spec)
    else:
        assert criterion("pushout", spec)["settle_fraction"] == value


def test_pass_fail_criterion_from_the_spec():
    assert criterion("pass_fail", bench()) == {"name": "pass_fail", "settle_fraction": 0.1, "glitch_fraction": 0.1, "window_factor": 3.0}


def test_pass_fail_refuses_a_window_no_longer_than_the_relaxed_delay():
    spec = bench()
    spec["stimulus"]["window_factor"] = 1.0
    with pytest.raises(CriterionError, match="window_factor = 1.0 leaves no room"):
        criterion("pass_fail", spec)


def test_unknown_criterion_raises():
    with pytest.raises(CriterionError, match="unknown criterion nocriterion"):
        criterion("nocriterion", bench())


# VERDICT OF A TRIAL

def test_an_output_that_did_not_settle_fails_under_both_criteria():
    for name in ("pass_fail", "pushout"):
        assert not trial_passes(criterion(name, bench()), None, REFERENCES)


@pytest.mark.parametrize("percent", [9.0, 11.0, 150.0])
def test_pass_fail_takes_any_settled_delay_and_pushout_only_up_to_its_percentage(percent):
    delays = {output: grown(reference, percent) for output, reference in REFERENCES.items()}
    assert trial_passes(criterion("pass_fail", bench()), delays, REFERENCES)
    assert trial_passes(criterion("pushout", bench()), delays, REFERENCES) is (percent <= PERCENT)


# GLITCH BOUND AND OUTPUTS AT REST

@pytest.mark.parametrize("value, refused", [(0.0, True), (1e-9, False), (0.4999, False), (0.5, True), (-0.1, True),
                                            ("0.1", True), (True, True), (None, True)])
def test_glitch_fraction_limits(value, refused):
    spec = bench()
    spec["criteria"]["glitch_fraction"] = value
    if value is None:
        del spec["criteria"]["glitch_fraction"]
    for name in ("pushout", "pass_fail"):
        if refused:
            with pytest.raises(CriterionError, match="glitch_fraction"):
                criterion(name, spec)
        else:
            assert criterion(name, spec)["glitch_fraction"] == value


def test_a_trial_that_moves_no_output_passes_on_the_glitch_bound_alone():
    pushout = criterion("pushout", bench())
    assert trial_passes(pushout, {}, {"GCLK": 0.13e-9}) is True
    assert trial_passes(pushout, None, {"GCLK": 0.13e-9}) is False


@pytest.mark.parametrize("delays, passes", [({"Q": 0.32e-9}, True), ({"Q": 0.34e-9}, False)])
def test_pushout_judges_the_moved_outputs_against_their_own_references(delays, passes):
    references = {"Q": 0.3e-9, "Q_N": 0.1e-9}
    assert trial_passes(criterion("pushout", bench()), delays, references) is passes


def test_a_moved_output_without_a_reference_raises():
    with pytest.raises(CriterionError, match=r"\['Q_N'\] have no reference delay"):
        trial_passes(criterion("pushout", bench()), {"Q": 0.3e-9, "Q_N": 0.3e-9}, {"Q": 0.3e-9})
