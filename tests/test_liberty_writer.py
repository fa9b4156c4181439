import copy
import math

import liberty.parser
import pytest

from liberty_cases import described, stamped
from vetch import kit, spec
from vetch.liberty.reader import read_header
from vetch.liberty.formatting import WriterError, choose_template, number
from vetch.liberty.header import GENERATED
from vetch.liberty.writer import write_cell
from vetch.spec import SpecError


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_path("tt"))


def parsed(text):
    library = liberty.parser.parse_liberty(text)
    [cell] = library.get_groups("cell")
    return library, cell


def plain(value):
    return getattr(value, "value", value)


def pin_group(cell, name):
    [pin] = [pin for pin in cell.get_groups("pin") if plain(pin.args[0]) == name]
    return pin


def timings(pin):
    return {plain(timing["timing_type"]): timing for timing in pin.get_groups("timing")}


def table_values(group):
    return [[float(value) for value in row.split(",")] for row in (plain(row) for row in group["values"])]


# GROUPS OF THE FLIP-FLOP

def test_flip_flop_groups(header):
    results, description = described("dfxtp_4")
    text = write_cell(results, description, header)
    assert text.splitlines()[0] == GENERATED
    library, cell = parsed(text)
    assert plain(library.args[0]) == "vetch_sky130_fd_sc_hd__tt_025C_1v80__dfxtp_4"
    assert plain(cell.args[0]) == "sky130_fd_sc_hd__dfxtp_4"

    [ff] = cell.get_groups("ff")
    assert [plain(arg) for arg in ff.args] == ["IQ", "IQ_N"]
    assert (plain(ff["clocked_on"]), plain(ff["next_state"])) == ("CLK", "D")

    pg_pins = {plain(pin.args[0]): pin for pin in cell.get_groups("pg_pin")}
    assert {name: plain(pin["pg_type"]) for name, pin in pg_pins.items()} == {
        "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    assert plain(pg_pins["VPWR"]["related_bias_pin"]) == "VPB"
    assert plain(pg_pins["VGND"]["related_bias_pin"]) == "VNB"
    assert all(plain(pin["voltage_name"]) == name for name, pin in pg_pins.items())

    for name in ("CLK", "D", "Q"):
        pin = pin_group(cell, name)
        assert plain(pin["related_power_pin"]) == "VPWR"
        assert plain(pin["related_ground_pin"]) == "VGND"
    assert plain(pin_group(cell, "CLK")["clock"]) == "true"
    assert pin_group(cell, "D").get("clock") is None
    assert plain(pin_group(cell, "Q")["function"]) == "IQ"
    assert plain(pin_group(cell, "Q")["direction"]) == "output"

    assert set(timings(pin_group(cell, "D"))) == {"setup_rising", "hold_rising"}
    assert set(timings(pin_group(cell, "Q"))) == {"rising_edge"}
    assert timings(pin_group(cell, "CLK")) == {}
    delay = timings(pin_group(cell, "Q"))["rising_edge"]
    assert plain(delay["related_pin"]) == "CLK"
    assert plain(delay["timing_sense"]) == "non_unate"
    assert [group.group_name for group in delay.groups] == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    setup = timings(pin_group(cell, "D"))["setup_rising"]
    assert plain(setup["related_pin"]) == "CLK"
    assert setup.get("when") is None
    assert [group.group_name for group in setup.groups] == ["rise_constraint", "fall_constraint"]


def test_values_in_header_units(header):
    results, description = described("dfxtp_4")
    library, cell = parsed(write_cell(results, description, header))

    # Hand values of the synthetic case: setup rise 0.111 + 0.05 i - 0.02 j ns, cell_rise 0.3123 + 0.1 i + 0.013 j ns
    setup = timings(pin_group(cell, "D"))["setup_rising"].get_groups("rise_constraint")[0]
    assert table_values(setup)[1][2] == pytest.approx(0.121, abs=1e-9)
    assert table_values(setup)[2][0] == pytest.approx(0.211, abs=1e-9)
    assert setup.get_array("index_1").flatten().tolist() == pytest.approx([0.01, 0.5, 1.5])
    rise = timings(pin_group(cell, "Q"))["rising_edge"].get_groups("cell_rise")[0]
    assert table_values(rise)[6][3] == pytest.approx(0.3123 + 0.6 + 0.039, abs=1e-9)
    assert rise.get_array("index_2").flatten().tolist()[-1] == pytest.approx(0.54658)
    assert rise.get_array("index_1").flatten().tolist()[3] == pytest.approx(0.122474)

    # 1.91 fF on CLK is 0.00191 pF, and the cell is 8.74 by 2.72 um in the LEF
    assert float(pin_group(cell, "CLK")["capacitance"]) == pytest.approx(0.00191)
    assert float(pin_group(cell, "CLK")["rise_capacitance"]) == pytest.approx(0.00202)
    assert float(pin_group(cell, "D")["fall_capacitance"]) == pytest.approx(0.00157)
    assert float(cell["area"]) == pytest.approx(8.74 * 2.72)

    assert plain(library["time_unit"]) == "1ns"
    assert [plain(value) for value in library["capacitive_load_unit"]] == [1.0, "pf"]
    assert float(library["slew_lower_threshold_pct_rise"]) == 20.0
    assert float(library["nom_voltage"]) == 1.8
    assert plain(library["default_operating_conditions"]) == "tt_025C_1v80"


def test_values_in_picoseconds_and_femtofarads(header):
    results, description = described("dfxtp_4")
    other = dict(header, time_unit="1ps", capacitive_load_unit=(1, "ff"))
    library, cell = parsed(write_cell(results, description, other))
    setup = timings(pin_group(cell, "D"))["setup_rising"].get_groups("rise_constraint")[0]
    assert table_values(setup)[1][2] == pytest.approx(121.0)
    rise = timings(pin_group(cell, "Q"))["rising_edge"].get_groups("cell_rise")[0]
    assert rise.get_array("index_2").flatten().tolist()[0] == pytest.approx(0.5)
    assert float(pin_group(cell, "CLK")["capacitance"]) == pytest.approx(1.91)


def test_header_and_comment(header):
    results, description = described("dfxtp_4")
    library, cell = parsed(write_cell(results, description, header))
    comment = plain(library["comment"])
    for word in ("pushout 10%", "method gear", "reltol 0.001", "tstep 0.005 ns", "config baseline",
                 f"fingerprint {results['fingerprint']}"):
        assert word in comment
    for key, value in results["inputs"].items():
        assert f"{key} {value}" in comment
    templates = {plain(group.args[0]) for group in library.get_groups("lu_table_template")}
    assert templates == {"del_1_7_7", "vio_3_3_1"}
    assert not library.get_groups("wire_load")
    assert [plain(group.args[0]) for group in library.get_groups("operating_conditions")] == ["tt_025C_1v80"]


@pytest.mark.parametrize("missed", [{"D:hold_rising"}, {"D:setup_rising"}, {"CLK->Q"}, {"CLK->Q", "D:hold_rising"}])
def test_a_missed_group_leaves_the_whole_cell_out(header, missed):
    results, description = described("dfxtp_4")
    text = write_cell(results, description, header, leave_out=missed)
    library = liberty.parser.parse_liberty(text)
    assert not library.get_groups("cell")
    assert not library.get_groups("lu_table_template")
    assert plain(library["nom_voltage"]) == 1.8
    assert results["cell"] in plain(library["comment"])


def test_unknown_leave_out_group_raises(header):
    results, description = described("dfxtp_4")
    with pytest.raises(WriterError, match="CLK->QN"):
        write_cell(results, description, header, leave_out={"CLK->QN"})


# OTHER CELL FORMS

def test_clear_when_and_own_template(header):
    results, description = described("dfrtp_1")
    library, cell = parsed(write_cell(results, description, header))
    [ff] = cell.get_groups("ff")
    assert plain(ff["clear"]) == "!RESET_B"
    setup = timings(pin_group(cell, "D"))["setup_rising"]
    assert plain(setup["when"]) == "RESET_B"
    assert setup.groups[0].args[0] == "vetch_constraint_4x3"
    clear = timings(pin_group(cell, "Q"))["clear"]
    assert plain(clear["related_pin"]) == "RESET_B"
    assert plain(clear["timing_sense"]) == "positive_unate"
    assert [group.group_name for group in clear.groups] == ["cell_fall", "fall_transition"]
    [template] = [group for group in library.get_groups("lu_table_template") if group.args[0] == "vetch_constraint_4x3"]
    assert [plain(template["variable_1"]), plain(template["variable_2"])] == [
        "related_pin_transition", "constrained_pin_transition"]
    assert len(template.get_array("index_1").flatten()) == 4
    assert len(template.get_array("index_2").flatten()) == 3


def test_latch_with_falling_checks(header):
    results, description = described("dlxtp_1")
    library, cell = parsed(write_cell(results, description, header))
    assert not cell.get_groups("ff")
    [latch] = cell.get_groups("latch")
    assert (plain(latch["enable"]), plain(latch["data_in"])) == ("GATE", "D")
    assert set(timings(pin_group(cell, "D"))) == {"setup_falling", "hold_falling"}
    assert plain(timings(pin_group(cell, "D"))["hold_falling"]["related_pin"]) == "GATE"
    delays = timings(pin_group(cell, "Q"))
    assert set(delays) == {"combinational", "rising_edge"}
    assert plain(delays["combinational"]["timing_sense"]) == "positive_unate"
    assert plain(pin_group(cell, "GATE")["clock"]) == "true"


def test_unsupported_kind_raises(header):
    results, description = described("dfxtp_4")
    description = dict(description, kind="shift_register")
    with pytest.raises(WriterError, match="kind shift_register"):
        write_cell(results, description, header)


def test_described_falling_flip_flop(header):
    results, description = described("dfxtn_1")
    library, cell = parsed(write_cell(results, description, header))
    [ff] = cell.get_groups("ff")
    assert (plain(ff["clocked_on"]), plain(ff["next_state"])) == ("!CLK", "D")
    assert set(timings(pin_group(cell, "D"))) == {"setup_falling", "hold_falling"}
    assert plain(timings(pin_group(cell, "D"))["setup_falling"]["related_pin"]) == "CLK"
    assert set(timings(pin_group(cell, "Q"))) == {"falling_edge"}
    assert plain(timings(pin_group(cell, "Q"))["falling_edge"]["timing_sense"]) == "non_unate"


# CLOCK GATE

def test_clock_gate_groups(header):
    results, description = described("dlclkp_2")
    library, cell = parsed(write_cell(results, description, header))
    assert plain(cell["clock_gating_integrated_cell"]) == "latch_posedge"
    assert not cell.get_groups("ff") and not cell.get_groups("latch")

    clock, enable, output = (pin_group(cell, name) for name in ("CLK", "GATE", "GCLK"))
    assert plain(clock["clock"]) == "true"
    assert plain(clock["clock_gate_clock_pin"]) == "true"
    assert plain(enable["clock_gate_enable_pin"]) == "true"
    assert enable.get("clock_gate_clock_pin") is None
    assert plain(output["clock_gate_out_pin"]) == "true"
    assert plain(output["state_function"]) == "(CLK*M0)"
    assert output.get("function") is None

    node = pin_group(cell, "M0")
    assert (plain(node["direction"]), plain(node["internal_node"])) == ("internal", "M0")
    assert (plain(node["related_power_pin"]), plain(node["related_ground_pin"])) == ("VPWR", "VGND")
    [statetable] = cell.get_groups("statetable")
    assert [plain(arg) for arg in statetable.args] == ["CLK GATE", "M0"]
    assert plain(statetable["table"]) == "L L : - : L, L H : - : H, H - : - : N"

    assert set(timings(enable)) == {"setup_rising", "hold_rising"}
    assert plain(timings(enable)["hold_rising"]["related_pin"]) == "CLK"
    delay = timings(output)["combinational"]
    assert (plain(delay["related_pin"]), plain(delay["timing_sense"])) == ("CLK", "positive_unate")
    tables = [group.group_name for group in delay.groups]
    assert tables == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


@pytest.mark.parametrize("change, message", [
    (lambda description: description["clock_gate"].pop("state"), r"\[clock_gate\]: missing 'state'"),
    (lambda description: description["functions"].pop("GCLK"), r"\[functions\]: missing 'GCLK'"),
    (lambda description: description["clock_gate"].__setitem__("enable", "CLK"), "enable 'CLK'"),
    (lambda description: description["functions"].__setitem__("GCLK", "CLK"), "no output reads the state M0"),
])
def test_clock_gate_without_its_state_or_function_raises(header, change, message):
    results, description = described("dlclkp_2")
    change(description)
    with pytest.raises(WriterError, match=message):
        write_cell(results, description, header)


@pytest.mark.parametrize("dropped, message", [
    ('state = "M0"', "missing 'state'"),
    ('GCLK = "(CLK*M0)"', "missing 'GCLK'"),
])
def test_clock_gate_description_without_its_state_or_function_is_refused(tmp_path, dropped, message):
    text = (spec.ROOT / "spec" / "cells" / "dlclkp_2.toml").read_text()
    assert dropped in text
    (tmp_path / "dlclkp_2.toml").write_text(text.replace(dropped, ""))
    with pytest.raises(SpecError, match=message):
        spec.cell_description("sky130_fd_sc_hd__dlclkp_2", tmp_path)


def test_description_of_another_cell_raises(header):
    results, _ = described("dfxtp_4")
    _, description = described("dfrtp_1")
    with pytest.raises(WriterError, match="describes"):
        write_cell(results, description, header)


# TEMPLATES AND NUMBERS

def test_template_choice(header):
    delay = ("input_net_transition", "total_output_net_capacitance")
    constraint = ("related_pin_transition", "constrained_pin_transition")
    assert choose_template(delay, (7, 7), header)["name"] == "del_1_7_7"
    assert choose_template(constraint, (3, 3), header)["name"] == "vio_3_3_1"
    own = choose_template(delay, (9, 9), header)
    assert own["name"] == "vetch_delay_9x9"
    assert own["variables"] == list(delay)
    assert [len(index) for index in own["index"]] == [9, 9]
    assert choose_template(constraint, (7, 3), header)["name"] == "vetch_constraint_7x3"
    assert choose_template(constraint, (7, 7), header)["name"] == "vetch_constraint_7x7"


def test_number_format():
    assert number(0.12340000000000001) == "0.1234"
    assert number(1.23456789) == "1.234568"
    assert number(0.0001234567891) == "0.0001234568"
    assert number(-0.0) == "0"
    assert number(25.0) == "25"
    assert number(-0.05634) == "-0.05634"
    for value in (float("nan"), float("inf"), None, "0.1", True):
        with pytest.raises(WriterError):
            number(value)


# BROKEN RESULTS

def broken(mutate):
    results, description = described("dfxtp_4")
    results = copy.deepcopy(results)
    mutate(results)
    return stamped(results), description


def setup_table(results):
    return results["arcs"][0]["tables"]["rise_constraint"]


def delay_table(results):
    return results["arcs"][2]["tables"]["cell_rise"]


@pytest.mark.parametrize("mutate, message", [
    (lambda results: setup_table(results)["values"][1].__setitem__(1, None), "not a finite number"),
    (lambda results: setup_table(results)["values"][2].__setitem__(0, math.nan), "not a finite number"),
    (lambda results: delay_table(results)["values"][6].__setitem__(6, math.inf), "not a finite number"),
    (lambda results: setup_table(results)["values"][0].pop(), "row 0 holds 2 entries for 3"),
    (lambda results: setup_table(results)["values"].pop(), "values hold 2 rows for 3"),
    (lambda results: delay_table(results)["index_2"].pop(), "row 0 holds 7 entries for 6"),
    (lambda results: delay_table(results)["index_1"].reverse(), "strictly increasing"),
    (lambda results: setup_table(results).pop("index_2"), "missing 'index_2'"),
    (lambda results: setup_table(results).pop("values"), "missing 'values'"),
    (lambda results: results["arcs"][0]["tables"].__setitem__("cell_rise", delay_table(results)), "do not belong"),
    (lambda results: results["arcs"][2].__setitem__("timing_type", "rising"), "unknown timing_type"),
    (lambda results: results["arcs"][2].pop("timing_sense"), "timing_sense"),
    (lambda results: results["arcs"][0].__setitem__("pin", "Q"), "not an input"),
    (lambda results: results["arcs"][2].__setitem__("related_pin", "SCD"), "related_pin SCD"),
    (lambda results: results["arcs"][1].pop("group"), "missing 'group'"),
    (lambda results: results["arcs"][1].__setitem__("timing_type", "setup_rising"), "same pin, related_pin"),
    (lambda results: results["arcs"][1].__setitem__("when", "!SCE & D"), r"names \['SCE'\]"),
    (lambda results: results["pins"].pop("D"), "missing 'D'"),
    (lambda results: results["pins"]["CLK"].pop("fall_capacitance"), "fall_capacitance"),
    (lambda results: results["pins"]["CLK"].__setitem__("capacitance", math.nan), "not a finite number"),
    (lambda results: results.pop("fingerprint"), "fingerprint"),
    (lambda results: results["criterion"].pop("percent"), "percent"),
    (lambda results: results["inputs"].__setitem__("ngspice", 'ngspice "45"'), "Liberty string"),
])
def test_broken_results_raise(header, mutate, message):
    results, description = broken(mutate)
    with pytest.raises(WriterError, match=message):
        write_cell(results, description, header)


def test_missing_supply_voltage_raises(header):
    results, description = described("dfxtp_4")
    other = dict(header, voltage_map={name: value for name, value in header["voltage_map"].items() if name != "VPB"})
    with pytest.raises(WriterError, match="VPB"):
        write_cell(results, description, other)


def falling_flip_flop():
    results, description = described("dfxtp_4")
    for arc in results["arcs"]:
        arc["timing_type"] = arc["timing_type"].replace("rising", "falling")
        arc["group"] = arc["group"].replace("rising", "falling")
    description = dict(description, ff=dict(description["ff"], clocked_on="!CLK"))
    description["delay"] = [dict(arc, timing_type="falling_edge") for arc in description["delay"]]
    description["constraint"] = [dict(arc, types=["setup_falling", "hold_falling"]) for arc in description["constraint"]]
    return stamped(results), description


def test_falling_flip_flop(header):
    results, description = falling_flip_flop()
    library, cell = parsed(write_cell(results, description, header))
    assert plain(cell.get_groups("ff")[0]["clocked_on"]) == "!CLK"
    assert set(timings(pin_group(cell, "D"))) == {"setup_falling", "hold_falling"}
    assert set(timings(pin_group(cell, "Q"))) == {"falling_edge"}
