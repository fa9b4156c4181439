import json

import pytest

from test_refinement import FakeRunner, constraint_value
from test_spec_settings import refused, setting
from vetch import characterise as characterise_module
from vetch.characterise import characterise
from vetch.drift import check_inside, comparison_grid
from vetch.spec import SpecError, bench

CELL = "sky130_fd_sc_hd__dfxtp_4"
NS, PF = 1e-9, 1e-12


def near(value):
    return pytest.approx(value, rel=1e-9, abs=0)


# SPEC SECTION

def test_grid_of_the_spec_in_seconds_and_farads():
    grid = comparison_grid(bench(), "spec")
    assert grid["constraint"] == {"index_1": [near(0.05 * NS), near(0.5 * NS)], "index_2": [near(0.05 * NS), near(0.5 * NS)]}
    assert grid["delay"] == {"index_1": [near(0.05 * NS), near(0.5 * NS)], "index_2": [near(0.005 * PF), near(0.05 * PF)]}
    assert grid["range_corner"] == "tt"


def test_missing_section_fails_before_any_trial(folders):
    text = (folders / "bench.toml").read_text()
    start = text.index("[drift]")
    end = text.index("\n[gates]", start)
    (folders / "bench.toml").write_text(text[:start] + text[end:])
    refused(folders, SpecError, r"no \[drift\] section")


@pytest.mark.parametrize("key, value, message", [
    ("loads_pf", None, r"\[drift\] loads_pf is missing"),
    ("clock_slews_ns", None, r"\[drift\] clock_slews_ns is missing"),
    ("data_slews_ns", "[]", r"\[drift\] data_slews_ns = \[\] is not a list of one or more numbers"),
    ("delay_slews_ns", '["0.05", "0.5"]', r"\[drift\] delay_slews_ns = \['0.05', '0.5'\] is not a list"),
    ("delay_slews_ns", "0.05", r"\[drift\] delay_slews_ns = 0.05 is not a list"),
    ("clock_slews_ns", "[0.5, 0.05]", r"\[drift\] clock_slews_ns = \[0.5, 0.05\] does not rise"),
    ("data_slews_ns", "[0.0, 0.5]", r"\[drift\] data_slews_ns = \[0.0, 0.5\] holds a value that is not positive"),
    ("loads_pf", "[-0.005, 0.05]", r"\[drift\] loads_pf = \[-0.005, 0.05\] holds a value that is negative"),
    ("range_corner", '"xx"', r"\[drift\] range_corner = 'xx' is not a corner of the spec"),
    ("range_corner", None, r"\[drift\] range_corner = None"),
])
def test_garbled_key_fails_before_any_trial_naming_it(folders, key, value, message):
    setting(folders, "drift", key, value)
    refused(folders, SpecError, message)


# INSIDE THE KIT'S RANGE

KIT_RANGE = {"index_1": [0.01 * NS, 0.5 * NS, 1.5 * NS], "index_2": [0.01 * NS, 0.5 * NS, 1.5 * NS]}


@pytest.mark.parametrize("first, second, inside", [
    ([0.01 * NS, 1.5 * NS], [0.01 * NS, 1.5 * NS], True),
    ([0.0099 * NS, 0.5 * NS], [0.05 * NS], False),
    ([0.05 * NS], [0.05 * NS, 1.51 * NS], False),
])
def test_points_inside_the_kit_index_and_just_past_either_end(first, second, inside):
    points = {"index_1": first, "index_2": second}
    if inside:
        check_inside(points, KIT_RANGE, "constraint", "spec")
    else:
        with pytest.raises(SpecError, match="outside the kit's index_"):
            check_inside(points, KIT_RANGE, "constraint", "spec")


def test_a_point_past_the_kit_load_range_fails_before_any_trial(folders):
    # dfxtp_4 at tt is indexed up to 0.5466 pF
    setting(folders, "drift", "loads_pf", "[0.005, 0.6]")
    refused(folders, SpecError, r"\[drift\] loads_pf holds 0.6, outside the kit's index_2 of 0.0005 to 0.54658")


# RUNS AT TWO CORNERS

class RecordingRunner(FakeRunner):
    """The synthetic tables, with the order in which the run asks for rows and points."""

    calls = []

    def map(self, calls, finished=None):
        self.calls.append([(function.__name__, arguments[:6]) for function, arguments in calls])
        return super().map(calls, finished)


@pytest.fixture
def two_corners(folders, monkeypatch):
    monkeypatch.setattr(characterise_module, "Runner", RecordingRunner)
    monkeypatch.setattr(RecordingRunner, "calls", [])
    configs = folders / "configs"
    (configs / "slow.toml").write_text((configs / "baseline.toml").read_text().replace('corner = "tt"', 'corner = "ss"'))
    assert 'corner = "ss"' in (configs / "slow.toml").read_text()

    def run(config):
        out = folders / f"{config}.json"
        characterise(CELL, config, "pushout", workers=1, spec_path=folders / "bench.toml", out=out,
                     config_folder=configs, cells_folder=folders / "cells")
        return json.loads(out.read_text())
    return run


def test_two_corners_store_the_same_comparison_points(two_corners):
    typical, slow = two_corners("baseline"), two_corners("slow")
    assert typical["corner"] == "tt" and slow["corner"] == "ss"
    assert typical["comparison_grid"] == slow["comparison_grid"]
    for first, second in zip(typical["arcs"], slow["arcs"]):
        assert first["group"] == second["group"]
        assert set(first["comparison"]) == set(first["tables"])
        for name, table in first["comparison"].items():
            assert (table["index_1"], table["index_2"]) == (second["comparison"][name]["index_1"],
                                                           second["comparison"][name]["index_2"])

    # The starting index follows each corner's kit, the comparison grid does not
    setup = next(arc for arc in slow["arcs"] if arc["group"] == "D:setup_rising")
    assert setup["tables"]["rise_constraint"]["index_2"][-1] == near(5.0 * NS)


def test_comparison_points_are_measured_directly_before_refinement(two_corners):
    results = two_corners("baseline")
    setup = next(arc for arc in results["arcs"] if arc["group"] == "D:setup_rising")
    table, compared = setup["tables"]["rise_constraint"], setup["comparison"]["rise_constraint"]
    assert 0.05 * NS not in table["index_1"]
    for x, row in zip(compared["index_1"], compared["values"]):
        for y, value in zip(compared["index_2"], row):
            assert value == near(constraint_value(x, y))

    # Every comparison row is in the first map with the starting rows, and no refinement point is
    first = RecordingRunner.calls[1]
    rows = [arguments for name, arguments in first if name == "constraint_row"]
    assert sorted({arguments[3] for arguments in rows}) == [near(0.01 * NS), near(0.05 * NS), near(0.5 * NS), near(1.5 * NS)]
    assert not any(name == "constraint_point" for name, _ in first)
    counts = results["searches"]["D:setup_rising rise_constraint"]
    assert counts["comparison"]["unseeded"]["searches"] + counts["comparison"]["seeded"]["searches"] == 4


def test_a_run_at_another_corner_is_held_to_the_range_corner_index(two_corners, folders):
    # ss indexes data slews up to 5 ns and tt up to 1.5 ns, so 2 ns passes at ss alone
    setting(folders, "drift", "data_slews_ns", "[0.05, 2.0]")
    with pytest.raises(SpecError, match=r"\[drift\] data_slews_ns holds 2, outside the kit's index_2 of "):
        two_corners("slow")
    assert RecordingRunner.calls == []
