import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from liberty_cases import record_description, stamped
from vetch import kit, kit_gate
from vetch.liberty.reader import KitLiberty, LibertyReadError
from vetch.results import DIGEST, measured_digest
from vetch.spec import ROOT

CASES = Path(__file__).parent / "cases" / "verify"
CELL = "sky130_fd_sc_hd__dfxtp_4"
BOUNDS = {"kit_delay_median_pct": 25, "kit_constraint_median_ps": 30}

SLEWS = [0.01e-9, 0.5e-9, 1.5e-9]
LOADS = [0.5e-15, 5e-15, 50e-15]
DELAY_KEY = ("Q", "CLK", "rising_edge", None)
SETUP_KEY = ("D", "CLK", "setup_rising", None)


# SYNTHETIC TABLES

def result_text(results):
    """A result file's text, stamped with the digest of its values as a run stamps it."""
    return json.dumps(dict(results, **{DIGEST: measured_digest(results)}))


def table(index_1, index_2, values):
    return {"index_1": list(index_1), "index_2": list(index_2), "values": [list(row) for row in values]}


def kit_delays(base):
    return [[base + 10e-12 * (3 * i + j) for j in range(3)] for i in range(3)]


def scaled(values, percents):
    return [[value * (1 + percent / 100) for value, percent in zip(row, errors)] for row, errors in zip(values, percents)]


def shifted(values, picoseconds):
    return [[value + shift * 1e-12 for value, shift in zip(row, shifts)] for row, shifts in zip(values, picoseconds)]


def flat(value):
    return [[value] * 3 for _ in range(3)]


def cut(full, rows, columns):
    return table(
        [full["index_1"][i] for i in rows],
        [full["index_2"][j] for j in columns],
        [[full["values"][i][j] for j in columns] for i in rows],
    )


def delay_pair(rise_errors, fall_errors, transition_errors=flat(2)):
    kit_tables = {
        "cell_rise": table(SLEWS, LOADS, kit_delays(200e-12)),
        "cell_fall": table(SLEWS, LOADS, kit_delays(250e-12)),
        "rise_transition": table(SLEWS, LOADS, kit_delays(50e-12)),
        "fall_transition": table(SLEWS, LOADS, kit_delays(40e-12)),
    }
    errors = {
        "cell_rise": rise_errors,
        "cell_fall": fall_errors,
        "rise_transition": transition_errors,
        "fall_transition": transition_errors,
    }
    our_tables = {
        name: table(SLEWS, LOADS, scaled(kit_table["values"], errors[name])) for name, kit_table in kit_tables.items()
    }
    arc = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "when": None, "group": "CLK->Q", "tables": our_tables}
    return arc, {DELAY_KEY: kit_tables}


def setup_pair(rise_shifts, fall_shifts):
    kit_tables = {
        "rise_constraint": table(SLEWS, SLEWS, kit_delays(60e-12)),
        "fall_constraint": table(SLEWS, SLEWS, kit_delays(-20e-12)),
    }
    shifts = {"rise_constraint": rise_shifts, "fall_constraint": fall_shifts}
    our_tables = {name: table(SLEWS, SLEWS, shifted(kit_table["values"], shifts[name])) for name, kit_table in kit_tables.items()}
    arc = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "when": None, "group": "D:setup_rising", "tables": our_tables}
    return arc, {SETUP_KEY: kit_tables}


def results(*arcs, flavour="plain"):
    loads = {"capacitance": 1.9e-15, "rise_capacitance": 1.8e-15, "fall_capacitance": 1.9e-15}
    return record_description({"cell": CELL, "corner": "tt", "kit_liberty": "sky130_fd_sc_hd__tt_025C_1v80",
                               "flavour": flavour, "config": {"name": "baseline"},
                               "tables": ["capacitance", "constraint", "delay"],
                               "pins": {"CLK": dict(loads), "D": dict(loads)}, "arcs": list(arcs)})


def only_group(arc, kit_groups):
    report = kit_gate.kit_report(results(arc), kit_groups, BOUNDS)
    assert len(report["groups"]) == 1
    return report["groups"][0]


RISE = [[10, 20, 30], [40, 50, 60], [70, 80, 90]]
FALL = [[5, 15, 25], [35, 45, 55], [65, 75, 85]]


# DELAY MEDIAN

def test_delay_median_against_hand_calculation():
    group = only_group(*delay_pair(RISE, FALL))
    assert group["kind"] == "delay"
    assert group["figure"] == "median_pct"
    assert group["points"] == 9 + 9
    assert group["kit_points"] == 9 + 9
    assert group["value"] == pytest.approx((45 + 50) / 2, abs=1e-6)
    assert group["pass"] is False
    assert group["transition_median_pct"] == pytest.approx(2, abs=1e-6)
    assert group["worst"]["error"] == pytest.approx(90)
    assert group["worst"]["table"] == "cell_rise"
    assert group["worst"]["index_1"] == SLEWS[2] and group["worst"]["index_2"] == LOADS[2]


def test_delay_error_is_relative_to_the_kit():
    arc, kit_groups = delay_pair(flat(0), flat(0))
    arc["tables"]["cell_rise"]["values"][0][0] = 150e-12
    arc["tables"]["cell_fall"]["values"][0][0] = 300e-12
    group = only_group(arc, kit_groups)
    assert group["worst"]["error"] == pytest.approx(abs(150 - 200) / 200 * 100)
    assert group["worst"]["ours"] == 150e-12 and group["worst"]["kit"] == 200e-12


def test_delay_median_ignores_the_order_of_errors():
    reference = only_group(*delay_pair(RISE, FALL))["value"]
    permuted_rise = [[90, 10, 50], [30, 70, 20], [80, 40, 60]]
    permuted_fall = [[85, 5, 45], [65, 25, 15], [75, 35, 55]]
    assert only_group(*delay_pair(permuted_rise, permuted_fall))["value"] == reference

    # largest rise error moved into the fall table and back
    moved_rise = [[10, 20, 30], [40, 50, 60], [70, 80, 5]]
    moved_fall = [[90, 15, 25], [35, 45, 55], [65, 75, 85]]
    assert only_group(*delay_pair(moved_rise, moved_fall))["value"] == reference
    assert only_group(*delay_pair(moved_fall, moved_rise))["value"] == reference


def test_worst_point_in_both_orders():
    first = only_group(*delay_pair([[60, 1, 1], [1, 1, 1], [1, 1, 1]], [[1, 1, 1], [1, 1, 1], [1, 1, 40]]))
    last = only_group(*delay_pair([[40, 1, 1], [1, 1, 1], [1, 1, 1]], [[1, 1, 1], [1, 1, 1], [1, 1, 60]]))
    assert first["worst"]["error"] == pytest.approx(60) and first["worst"]["table"] == "cell_rise"
    assert last["worst"]["error"] == pytest.approx(60) and last["worst"]["table"] == "cell_fall"


def test_transition_tables_do_not_gate():
    group = only_group(*delay_pair(flat(10), flat(10), transition_errors=flat(80)))
    assert group["pass"] is True
    assert group["transition_median_pct"] == pytest.approx(80, abs=1e-6)


# CONSTRAINT MEDIAN

def test_constraint_median_against_hand_calculation():
    rise = [[1, -2, 3], [-4, 5, -6], [7, -8, 9]]
    fall = [[-10, 20, -30], [40, -50, 60], [-70, 80, -90]]
    group = only_group(*setup_pair(rise, fall))
    assert group["kind"] == "constraint"
    assert group["figure"] == "median_ps"
    assert group["points"] == 18
    assert group["kit_points"] == 18
    assert group["value"] == pytest.approx((9 + 10) / 2, abs=1e-6)
    assert group["worst"]["error"] == pytest.approx(90)
    assert group["worst"]["table"] == "fall_constraint"
    assert "transition_median_pct" not in group


def test_constraint_median_ignores_the_order_of_errors():
    reference = only_group(*setup_pair(flat(3), [[1, 2, 50], [1, 2, 50], [1, 2, 50]]))["value"]
    assert only_group(*setup_pair([[1, 2, 50], [1, 2, 50], [1, 2, 50]], flat(3)))["value"] == reference
    assert only_group(*setup_pair(flat(3), [[50, 2, 1], [2, 50, 1], [1, 2, 50]]))["value"] == reference


# LIMITS

@pytest.mark.parametrize("percent, passes", [(25.0, True), (25.01, False)])
def test_delay_bound(percent, passes):
    group = only_group(*delay_pair(flat(percent), flat(-percent)))
    assert group["value"] == pytest.approx(percent, abs=1e-6)
    assert group["bound"] == 25
    assert group["pass"] is passes


@pytest.mark.parametrize("picoseconds, passes", [(30.0, True), (30.01, False)])
def test_constraint_bound(picoseconds, passes):
    group = only_group(*setup_pair(flat(picoseconds), flat(-picoseconds)))
    assert group["value"] == pytest.approx(picoseconds, abs=1e-6)
    assert group["bound"] == 30
    assert group["pass"] is passes


# REFINED GRID

def test_refined_grid_compares_common_points_only():
    arc, kit_groups = delay_pair(flat(10), flat(20))
    refined_slews = SLEWS[:2] + [0.9e-9] + SLEWS[2:]
    for name, our_table in arc["tables"].items():
        rows = our_table["values"]
        extra = [value * 10 for value in rows[1]]
        arc["tables"][name] = table(refined_slews, LOADS + [100e-15], [row + [1e-6] for row in rows[:2] + [extra] + rows[2:]])
    group = only_group(arc, kit_groups)
    assert group["points"] == 9 + 9
    assert group["kit_points"] == 9 + 9
    assert group["value"] == pytest.approx((10 + 20) / 2, abs=1e-6)
    assert group["worst"]["error"] == pytest.approx(20)

    # refined grid that drops a kit load
    for name, our_table in arc["tables"].items():
        arc["tables"][name] = cut(our_table, range(4), [0, 2, 3])
    with pytest.raises(kit_gate.KitGateError, match="cell_rise: compares 6 of the kit's 9 points"):
        only_group(arc, kit_groups)


# KIT COVERAGE

@pytest.mark.parametrize("pair, key, first", [
    (delay_pair, DELAY_KEY, "cell_rise"),
    (setup_pair, SETUP_KEY, "rise_constraint"),
])
@pytest.mark.parametrize("rows, columns", [([0, 1, 2], [1]), ([0, 2], [0, 1])])
def test_result_with_fewer_points_than_the_kit(pair, key, first, rows, columns):
    arc, kit_groups = pair(flat(10), flat(10))
    arc["tables"] = {name: cut(our_table, rows, columns) for name, our_table in arc["tables"].items()}
    compared = len(rows) * len(columns)
    with pytest.raises(kit_gate.KitGateError, match=f"when None {first}: compares {compared} of the kit's 9 points"):
        only_group(arc, kit_groups)

    # kit table of the same points
    kit_groups[key] = {name: cut(kit_table, rows, columns) for name, kit_table in kit_groups[key].items()}
    group = only_group(arc, kit_groups)
    assert group["points"] == group["kit_points"] == 2 * compared
    assert group["pass"] is True


def test_transition_table_with_fewer_points_than_the_kit():
    arc, kit_groups = delay_pair(flat(10), flat(10))
    arc["tables"]["fall_transition"] = cut(arc["tables"]["fall_transition"], [0, 1, 2], [0, 1])
    with pytest.raises(kit_gate.KitGateError, match="fall_transition: compares 6 of the kit's 9 points"):
        only_group(arc, kit_groups)


def test_two_result_index_values_on_one_kit_value():
    arc, kit_groups = setup_pair(flat(10), flat(10))
    doubled = [SLEWS[0], SLEWS[0] * (1 + 0.5e-5)] + SLEWS[1:]
    for name, our_table in arc["tables"].items():
        values = our_table["values"]
        arc["tables"][name] = table(doubled, SLEWS, values[:1] + values)
    with pytest.raises(kit_gate.KitGateError, match="rise_constraint: two index_1 values of the result match one kit"):
        only_group(arc, kit_groups)


def test_index_tolerance():
    arc, kit_groups = delay_pair(flat(10), flat(10))
    near = [value * (1 + 0.9e-5) for value in SLEWS]
    far = [value * (1 + 1.1e-5) for value in SLEWS]
    for name in arc["tables"]:
        arc["tables"][name]["index_1"] = near
    assert only_group(arc, kit_groups)["points"] == 18
    for name in arc["tables"]:
        arc["tables"][name]["index_1"] = far
    with pytest.raises(kit_gate.KitGateError, match="no index point in common"):
        only_group(arc, kit_groups)


# MISSING OR GARBLED INPUT

def test_result_file_that_does_not_parse():
    with pytest.raises(kit_gate.KitGateError, match="not a result file"):
        kit_gate.kit_load_results(CASES / "garbled.json")


def test_result_file_missing(tmp_path):
    with pytest.raises(kit_gate.KitGateError, match="no such result file"):
        kit_gate.kit_load_results(tmp_path / "absent.json")


def test_result_file_without_arcs(tmp_path):
    path = tmp_path / "cell.json"
    path.write_text(result_text({"cell": CELL, "corner": "tt", "kit_liberty": "x"}))
    with pytest.raises(kit_gate.KitGateError, match="missing 'arcs'"):
        kit_gate.kit_load_results(path)


def test_result_table_that_does_not_fit(tmp_path):
    arc, _ = delay_pair(flat(10), flat(10))
    arc["tables"]["cell_rise"]["values"][2].pop()
    path = tmp_path / "cell.json"
    path.write_text(result_text(results(arc)))
    with pytest.raises(kit_gate.KitGateError, match="cell_rise: values are not a full grid"):
        kit_gate.kit_load_results(path)


def test_result_index_that_does_not_fit(tmp_path):
    arc, _ = delay_pair(flat(10), flat(10))
    arc["tables"]["cell_fall"]["index_2"].append(100e-15)
    path = tmp_path / "cell.json"
    path.write_text(result_text(results(arc)))
    with pytest.raises(kit_gate.KitGateError, match="cell_fall: values do not fit index_1 and index_2"):
        kit_gate.kit_load_results(path)


def test_result_value_that_is_null(tmp_path):
    arc, _ = delay_pair(flat(10), flat(10))
    arc["tables"]["cell_fall"]["values"][1][1] = None
    path = tmp_path / "cell.json"
    path.write_text(result_text(results(arc)))
    with pytest.raises(kit_gate.KitGateError, match="not finite"):
        kit_gate.kit_load_results(path)


def test_group_without_kit_counterpart():
    arc, kit_groups = delay_pair(flat(10), flat(10))
    arc["related_pin"] = "GATE"
    with pytest.raises(kit_gate.KitGateError, match="CLK->Q: no kit timing group"):
        only_group(arc, kit_groups)


def test_table_missing_on_our_side():
    arc, kit_groups = delay_pair(flat(10), flat(10))
    del arc["tables"]["cell_fall"]
    with pytest.raises(kit_gate.KitGateError, match="cell_fall is in the kit but not in the result"):
        only_group(arc, kit_groups)


def test_table_missing_on_kit_side():
    arc, kit_groups = setup_pair(flat(5), flat(5))
    del kit_groups[SETUP_KEY]["fall_constraint"]
    with pytest.raises(kit_gate.KitGateError, match="fall_constraint is in the result but not in the kit"):
        only_group(arc, kit_groups)


def test_group_without_gated_tables():
    arc, kit_groups = delay_pair(flat(10), flat(10))
    for name in ("cell_rise", "cell_fall"):
        del arc["tables"][name]
        del kit_groups[DELAY_KEY][name]
    with pytest.raises(kit_gate.KitGateError, match="no cell_rise or cell_fall table"):
        only_group(arc, kit_groups)


def test_kit_delay_that_is_zero():
    arc, kit_groups = delay_pair(flat(10), flat(10))
    kit_groups[DELAY_KEY]["cell_rise"]["values"][0][0] = 0.0
    with pytest.raises(kit_gate.KitGateError, match="not positive"):
        only_group(arc, kit_groups)


def test_group_mixing_kinds():
    delay_arc, delay_groups = delay_pair(flat(10), flat(10))
    setup_arc, setup_groups = setup_pair(flat(5), flat(5))
    setup_arc["group"] = "CLK->Q"
    with pytest.raises(kit_gate.KitGateError, match="mixes delay and constraint"):
        kit_gate.kit_report(results(delay_arc, setup_arc), delay_groups | setup_groups, BOUNDS)


def test_timing_type_without_gate():
    arc, kit_groups = setup_pair(flat(5), flat(5))
    arc["timing_type"] = "min_pulse_width"
    with pytest.raises(kit_gate.KitGateError, match="min_pulse_width has no kit gate"):
        only_group(arc, kit_groups)


# WHEN CONDITIONS

def test_when_falls_back_to_the_kit_group_without_when():
    arc, kit_groups = setup_pair(flat(5), flat(5))
    arc["when"] = "!SCE"
    group = only_group(arc, kit_groups)
    assert group["arcs"][0]["when"] == "!SCE" and group["arcs"][0]["kit_when"] is None


def test_when_needs_its_own_kit_group_when_the_kit_has_whens():
    arc, kit_groups = setup_pair(flat(5), flat(5))
    kit_groups[("D", "CLK", "setup_rising", "SCE")] = kit_groups[SETUP_KEY]
    arc["when"] = "!SCE"
    with pytest.raises(kit_gate.KitGateError, match="no kit timing group"):
        only_group(arc, kit_groups)


def test_group_of_several_arcs():
    rise_arc, kit_groups = setup_pair(flat(10), flat(10))
    hold_arc, hold_groups = setup_pair(flat(40), flat(40))
    hold_arc["timing_type"] = "hold_rising"
    hold_arc["group"] = rise_arc["group"]
    kit_groups[("D", "CLK", "hold_rising", None)] = hold_groups[SETUP_KEY]
    report = kit_gate.kit_report(results(rise_arc, hold_arc), kit_groups, BOUNDS)
    assert [group["group"] for group in report["groups"]] == ["D:setup_rising"]
    assert report["groups"][0]["points"] == 36
    assert report["groups"][0]["kit_points"] == 36
    assert report["groups"][0]["value"] == pytest.approx((10 + 40) / 2, abs=1e-6)


# KIT LIBERTY READING

def test_units_templates_and_when_from_a_written_library():
    path = CASES / "units.lib"
    groups = KitLiberty(path).timing_groups("units_ff")
    assert set(groups) == {
        ("CK", "CK", "min_pulse_width", None),
        ("D", "CK", "setup_rising", None),
        ("D", "CK", "setup_rising", "!SE"),
        ("Q", "CK", "rising_edge", None),
    }

    setup = groups[("D", "CK", "setup_rising", "!SE")]["rise_constraint"]
    assert setup["index_1"] == pytest.approx([10e-12, 500e-12])
    assert setup["values"][1][0] == pytest.approx(21e-12)

    # template with load first, so the table comes back transposed
    rise = groups[("Q", "CK", "rising_edge", None)]["cell_rise"]
    assert rise["index_1"] == pytest.approx([10e-12, 100e-12, 1000e-12])
    assert rise["index_2"] == pytest.approx([2e-15, 20e-15])
    assert rise["values"][2][1] == pytest.approx(230e-12)

    assert "slew_load" in groups[("Q", "CK", "rising_edge", None)]["cell_fall"]["error"]


def test_unreadable_kit_table_fails_when_compared():
    path = CASES / "units.lib"
    groups = KitLiberty(path).timing_groups("units_ff")
    arc = {
        "pin": "Q", "related_pin": "CK", "timing_type": "rising_edge", "when": None, "group": "CK->Q",
        "tables": {
            name: table(
                [10e-12, 100e-12, 1000e-12], [2e-15, 20e-15],
                [[110e-12, 210e-12], [120e-12, 220e-12], [130e-12, 230e-12]],
            )
            for name in ("cell_rise", "cell_fall")
        },
    }
    with pytest.raises(kit_gate.KitGateError, match="template slew_load is not in the kit header"):
        only_group(arc, groups)


def test_kit_header_without_time_unit(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text("library (nokit) {\n    capacitive_load_unit (1, pf);\n    cell (x) {\n    }\n}\n")
    with pytest.raises(LibertyReadError, match=f"{path}: no time_unit"):
        KitLiberty(path)


def test_kit_cell_that_does_not_parse(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text((CASES / "units.lib").read_text().replace("pin (CK) {", "pin (CK) { pin (", 1))
    with pytest.raises(LibertyReadError, match=f"{path}: cell units_ff: does not parse"):
        KitLiberty(path).timing_groups("units_ff")


def test_figure_text():
    assert kit_gate.kit_figure_text("delay", 30.66) == "median 30.7%"
    assert kit_gate.kit_figure_text("constraint", 31.04) == "median 31.0 ps"


# REAL KIT

def test_real_kit_groups_of_dfxtp_4():
    groups = kit_gate.kit_groups(CELL, "tt")
    grid = {"delay_slew": [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
            "delay_load": [0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658],
            "constraint_related_slew": [0.01, 0.5, 1.5], "constraint_constrained_slew": [0.01, 0.5, 1.5]}

    delay = groups[DELAY_KEY]
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition"} <= set(delay)
    assert delay["cell_rise"]["index_1"] == pytest.approx([value * 1e-9 for value in grid["delay_slew"]], rel=1e-5)
    assert delay["cell_rise"]["index_2"] == pytest.approx([value * 1e-12 for value in grid["delay_load"]], rel=1e-5)

    for timing_type in ("setup_rising", "hold_rising"):
        constraint = groups[("D", "CLK", timing_type, None)]
        for name in ("rise_constraint", "fall_constraint"):
            assert constraint[name]["index_1"] == pytest.approx([value * 1e-9 for value in grid["constraint_related_slew"]])
            assert constraint[name]["index_2"] == pytest.approx([value * 1e-9 for value in grid["constraint_constrained_slew"]])
            assert len(constraint[name]["values"]) == 3
            assert all(len(row) == 3 for row in constraint[name]["values"])

    assert kit_gate.kit_library("tt").name == "sky130_fd_sc_hd__tt_025C_1v80"


def test_real_kit_without_the_cell():
    with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__nokit"):
        kit_gate.kit_groups("sky130_fd_sc_hd__nokit", "tt")


def test_corner_not_in_spec():
    with pytest.raises(kit_gate.KitGateError, match="corner nokit is not in the spec"):
        kit_gate.kit_groups(CELL, "nokit")


def test_bounds_from_spec():
    assert kit_gate.kit_bounds() == {"kit_delay_median_pct": 25, "kit_constraint_median_ps": 30}
    with pytest.raises(kit_gate.SpecError, match="kit_constraint_median_ps"):
        kit_gate.kit_bounds({"gates": {"kit_delay_median_pct": 25}})


# GROUPS LEFT OUT OF THE WRITTEN LIBRARY

def kit_report(results, verdicts):
    report = {"cell": results["cell"], "corner": results["corner"], "results_sha256": results[DIGEST],
              "groups": [{"group": group, "pass": passed, "median_pct": 1.0} for group, passed in verdicts.items()]}
    return restamped(report)


def restamped(report):
    return dict(report, **{kit_gate.REPORT_DIGEST: measured_digest(report, kit_gate.REPORT_DIGEST)})


def written_case():
    return stamped(json.loads((Path(__file__).parent / "cases" / "liberty" / "dfxtp_4.json").read_text()))


def test_failed_groups_of_a_kit_report():
    results = written_case()
    verdicts = {"CLK->Q": False, "D:setup_rising": True, "D:hold_rising": True}
    assert kit_gate.kit_failures(kit_report(results, verdicts), results) == {"CLK->Q"}
    verdicts = {"CLK->Q": True, "D:setup_rising": False, "D:hold_rising": False}
    assert kit_gate.kit_failures(kit_report(results, verdicts), results) == {"D:setup_rising", "D:hold_rising"}


@pytest.mark.parametrize("change, message", [
    (lambda report: report.__setitem__("cell", "sky130_fd_sc_hd__dfrtp_1"), "cell"),
    (lambda report: report.__setitem__("corner", "ss"), "corner"),
    (lambda report: report["groups"].pop(), "no verdict"),
    (lambda report: report["groups"][0].__setitem__("pass", "false"), "no pass"),
    (lambda report: report["groups"].append(dict(report["groups"][0])), "twice"),
    (lambda report: report.pop("groups"), "groups"),
    (lambda report: report["groups"][0].pop("group"), "no name"),
])
def test_unusable_kit_report_raises(change, message):
    results = written_case()
    report = kit_report(results, {"CLK->Q": False, "D:setup_rising": True, "D:hold_rising": True})
    change(report)
    altered = f"kit report: {kit_gate.REPORT_DIGEST} .* changed after the kit gate wrote it"
    with pytest.raises(kit_gate.KitGateError, match=altered):
        kit_gate.kit_failures(report, results)
    with pytest.raises(kit_gate.KitGateError, match=message):
        kit_gate.kit_failures(restamped(report), results)


def test_kit_report_of_a_verdict_changed_after_the_gate_is_refused():
    results = written_case()
    report = kit_report(results, {"CLK->Q": False, "D:setup_rising": True, "D:hold_rising": True})
    report["groups"][0]["pass"] = True
    with pytest.raises(kit_gate.KitGateError, match=f"{kit_gate.REPORT_DIGEST} .* changed after the kit gate wrote it"):
        kit_gate.kit_failures(report, results)
    report.pop(kit_gate.REPORT_DIGEST)
    with pytest.raises(kit_gate.KitGateError, match=f"records no {kit_gate.REPORT_DIGEST}"):
        kit_gate.kit_failures(report, results)


def test_kit_report_of_other_results_is_refused():
    results = written_case()
    report = kit_report(results, {"CLK->Q": True, "D:setup_rising": True, "D:hold_rising": True})
    delay = next(arc for arc in results["arcs"] if arc["timing_type"] == "rising_edge")
    delay["tables"]["cell_rise"]["values"][0][0] *= 1.5
    results = stamped(results)
    with pytest.raises(kit_gate.KitGateError, match="kit report: judged results with measured_sha256 .*, not these"):
        kit_gate.kit_failures(report, results)


def test_kit_report_of_the_gate_carries_both_digests():
    results = stamped(real_results())
    report = kit_gate.kit_report(results, kit_gate.kit_groups(CELL, "tt"), BOUNDS)
    assert report["results_sha256"] == results[DIGEST]
    assert kit_gate.kit_failures(report, results) == {"D:hold_rising"}  # 45 ps later than the kit, bound 30 ps


# COMMAND LINE

def real_results(flavour="plain", delay_growth=1.1):
    groups = kit_gate.kit_groups(CELL, "tt")
    arcs = []
    for key, group, change in (
        (DELAY_KEY, "CLK->Q", lambda value: value * delay_growth),
        (("D", "CLK", "setup_rising", None), "D:setup_rising", lambda value: value + 12e-12),
        (("D", "CLK", "hold_rising", None), "D:hold_rising", lambda value: value - 45e-12),
    ):
        tables = {
            name: {**kit_table, "values": [[change(value) for value in row] for row in kit_table["values"]]}
            for name, kit_table in groups[key].items()
        }
        arcs.append({"pin": key[0], "related_pin": key[1], "timing_type": key[2], "when": None, "group": group, "tables": tables})
    return results(*arcs, flavour=flavour)


def run_kit(result_path, out_path):
    return subprocess.run(
        [sys.executable, "-m", "vetch.verify", "kit", "--results", str(result_path), "--out", str(out_path)],
        cwd=ROOT, capture_output=True, text=True, env=os.environ,
    )


def test_command_on_the_real_kit(tmp_path):
    result_path = tmp_path / "results" / f"{CELL}.json"
    result_path.parent.mkdir()
    result_path.write_text(result_text(real_results()))
    out_path = tmp_path / "verify" / f"{CELL}.kit.json"

    run = run_kit(result_path, out_path)
    assert run.returncode == 0, run.stderr
    assert len(run.stdout.splitlines()) == 3
    assert "CLK->Q: median 10.0%, bound 25%, 98 points, pass" in run.stdout
    assert "D:hold_rising: median 45.0 ps, bound 30 ps, 18 points, MISS" in run.stdout

    report = json.loads(out_path.read_text())
    assert report["cell"] == CELL and report["corner"] == "tt"
    assert report["kit_liberty"] == "sky130_fd_sc_hd__tt_025C_1v80"
    values = {group["group"]: group["value"] for group in report["groups"]}
    assert values == pytest.approx({"CLK->Q": 10, "D:setup_rising": 12, "D:hold_rising": 45}, abs=1e-6)
    assert {group["group"]: group["kit_points"] for group in report["groups"]} == {
        "CLK->Q": 98, "D:setup_rising": 18, "D:hold_rising": 18,
    }
    markdown = out_path.with_suffix(".md").read_text()
    assert "| CLK->Q | delay | median 10.0% | 25% | 98 of 98 |" in markdown
    assert "| D:hold_rising | constraint | median 45.0 ps | 30 ps | 18 of 18 |" in markdown


def test_command_on_a_single_load_column(tmp_path):
    data = real_results()
    delay_tables = data["arcs"][0]["tables"]
    for name, our_table in delay_tables.items():
        delay_tables[name] = cut(our_table, range(len(our_table["index_1"])), [3])
    result_path = tmp_path / "cell.json"
    result_path.write_text(result_text(data))
    out_path = tmp_path / "cell.kit.json"
    run = run_kit(result_path, out_path)
    assert run.returncode == 1
    assert "group CLK->Q pin Q rising_edge when None cell_rise: compares 7 of the kit's 49 points" in run.stderr
    assert not out_path.exists()


def test_extracted_flavour_takes_the_tighter_delay_bound(tmp_path):
    for flavour, growth, verdict in (("extracted_c", 1.1, "pass"), ("extracted_c", 1.1001, "MISS"), ("plain", 1.1001, "pass")):
        result_path = tmp_path / f"{flavour}-{growth}.json"
        result_path.write_text(result_text(real_results(flavour, growth)))
        run = run_kit(result_path, tmp_path / f"{flavour}-{growth}.kit.json")
        assert run.returncode == 0, run.stderr
        bound = 10 if flavour == "extracted_c" else 25
        assert f"CLK->Q: median {100 * (growth - 1):.1f}%, bound {bound}%, 98 points, {verdict}" in run.stdout


@pytest.mark.parametrize("key, message", [("flavour", "flavour"), ("tables", "records no list of tables")])
def test_result_without_a_recorded_key_fails(tmp_path, key, message):
    result = real_results()
    del result[key]
    result_path = tmp_path / "result.json"
    result_path.write_text(result_text(result))
    run = run_kit(result_path, tmp_path / "result.kit.json")
    assert run.returncode == 1 and message in run.stderr


def test_command_on_a_garbled_file(tmp_path):
    out_path = tmp_path / "cell.kit.json"
    out_path.write_text("{}")
    run = run_kit(CASES / "garbled.json", out_path)
    assert run.returncode == 1
    assert "not a result file" in run.stderr
    assert not out_path.exists()


def test_command_without_kit_counterpart(tmp_path):
    data = real_results()
    data["arcs"][0]["related_pin"] = "D"
    result_path = tmp_path / "cell.json"
    result_path.write_text(result_text(data))
    run = run_kit(result_path, tmp_path / "cell.kit.json")
    assert run.returncode == 1
    assert "no kit timing group for pin Q, related_pin D" in run.stderr


@pytest.mark.parametrize("table, arcs", [("constraint", ["CLK->Q"]), ("delay", ["D:setup_rising", "D:hold_rising"])])
def test_command_refuses_a_partial_run(tmp_path, table, arcs):
    data = real_results()
    data["tables"].remove(table)
    data["arcs"] = [arc for arc in data["arcs"] if arc["group"] in arcs]
    result_path = tmp_path / "cell.json"
    result_path.write_text(result_text(data))
    out_path = tmp_path / "cell.kit.json"
    run = run_kit(result_path, out_path)
    assert run.returncode == 1
    assert f"a partial run without {table} tables, which spec/cells/dfxtp_4.toml as the run read it declares" in run.stderr
    assert not out_path.exists() and not out_path.with_suffix(".md").exists()


def test_command_with_another_kit_library(tmp_path):
    data = real_results()
    data["kit_liberty"] = "nokit_tt"
    result_path = tmp_path / "cell.json"
    result_path.write_text(result_text(data))
    run = run_kit(result_path, tmp_path / "cell.kit.json")
    assert run.returncode == 1
    assert "kit_liberty nokit_tt" in run.stderr
