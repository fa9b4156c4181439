import re

import pytest

from vetch import kit
from vetch.liberty.reader import KitLiberty, LibertyReadError, read_header

REQUIRED = [
    "time_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
]


@pytest.fixture(scope="module")
def kit_header_text():
    text = kit.liberty_path("tt").read_text()
    return text[:re.search(r"^\s*cell\s*\(", text, re.M).start()].rstrip() + "\n}\n"


def library_file(tmp_path, header_text):
    """A library file holding the header and one empty cell, as read_header expects a cell after the header."""
    path = tmp_path / "case.lib"
    path.write_text(header_text.rstrip().removesuffix("}") + '    cell ("case") {\n    }\n}\n')
    return path


def test_kit_header_at_tt():
    header = read_header(kit.liberty_path("tt"))
    assert header["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == (1.0, "pf")
    assert header["delay_model"] == "table_lookup"
    assert header["slew_lower_threshold_pct_rise"] == 20.0
    assert header["slew_lower_threshold_pct_fall"] == 20.0
    assert header["slew_upper_threshold_pct_rise"] == 80.0
    assert header["slew_upper_threshold_pct_fall"] == 80.0
    assert header["input_threshold_pct_rise"] == 50.0
    assert header["output_threshold_pct_fall"] == 50.0
    assert header["slew_derate_from_library"] == 1.0
    assert (header["nom_process"], header["nom_temperature"], header["nom_voltage"]) == (1.0, 25.0, 1.8)
    assert header["default_operating_conditions"] == "tt_025C_1v80"
    assert header["operating_conditions"] == [
        {"name": "tt_025C_1v80", "voltage": 1.8, "process": 1.0, "temperature": 25.0, "tree_type": "balanced_tree"}]
    assert header["voltage_map"]["VPWR"] == 1.8
    assert header["voltage_map"]["VGND"] == 0.0
    templates = {template["name"]: template for template in header["lu_table_templates"]}
    assert templates["del_1_7_7"]["variables"] == ["input_net_transition", "total_output_net_capacitance"]
    assert [len(index) for index in templates["del_1_7_7"]["index"]] == [7, 7]
    assert templates["vio_3_3_1"]["variables"] == ["related_pin_transition", "constrained_pin_transition"]
    assert templates["constraint_3_0_1"]["variables"] == ["related_pin_transition"]


def test_header_of_another_corner():
    header = read_header(kit.liberty_path("ss"))
    assert header["nom_voltage"] == 1.6
    assert header["operating_conditions"][0]["temperature"] == 100.0


def test_missing_file_raises(tmp_path):
    with pytest.raises(LibertyReadError, match="no such"):
        read_header(tmp_path / "nokit.lib")


def test_unbalanced_brace_raises(tmp_path, kit_header_text):
    text = kit_header_text.replace("tree_type : \"balanced_tree\";\n    }", "tree_type : \"balanced_tree\";\n", 1)
    assert text != kit_header_text
    with pytest.raises(LibertyReadError, match="does not parse"):
        read_header(library_file(tmp_path, text))


def test_garbled_attribute_raises(tmp_path, kit_header_text):
    text = kit_header_text.replace('time_unit : "1ns";', 'time_unit : "1ns" "1ps" ;', 1)
    with pytest.raises(LibertyReadError, match="does not parse"):
        read_header(library_file(tmp_path, text))


def test_file_without_library_raises(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text("wire_load (\"Small\") {\n}\n")
    with pytest.raises(LibertyReadError, match=str(path)):
        read_header(path)


@pytest.mark.parametrize("name", REQUIRED)
def test_missing_attribute_raises(tmp_path, kit_header_text, name):
    text, count = re.subn(rf"^\s*{name}\s*[:(].*\n", "", kit_header_text, flags=re.M)
    assert count == 1
    path = library_file(tmp_path, text)
    with pytest.raises(LibertyReadError, match=rf"{re.escape(str(path))}: no {name}"):
        read_header(path)


def test_missing_operating_conditions_raises(tmp_path, kit_header_text):
    text = re.sub(r"^\s*operating_conditions \(.*?\n    }\n", "", kit_header_text, flags=re.M | re.S)
    text = re.sub(r"^\s*default_operating_conditions.*\n", "", text, flags=re.M)
    with pytest.raises(LibertyReadError, match="no operating_conditions"):
        read_header(library_file(tmp_path, text))


def test_default_operating_conditions_must_exist(tmp_path, kit_header_text):
    text = kit_header_text.replace('default_operating_conditions : "tt_025C_1v80"', 'default_operating_conditions : "nokit"')
    with pytest.raises(LibertyReadError, match="default_operating_conditions nokit"):
        read_header(library_file(tmp_path, text))


@pytest.mark.parametrize("old, new, name", [
    ('time_unit : "1ns"', 'time_unit : "1xs"', "time_unit"),
    ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "nf")', "capacitive_load_unit"),
    ("nom_voltage : 1.8000000000", 'nom_voltage : "high"', "nom_voltage"),
])
def test_unusable_value_raises(tmp_path, kit_header_text, old, new, name):
    assert old in kit_header_text
    with pytest.raises(LibertyReadError, match=name):
        read_header(library_file(tmp_path, kit_header_text.replace(old, new)))


def test_reader_names_the_file_of_a_missing_or_garbled_header(tmp_path, kit_header_text):
    missing = tmp_path / "nokit.lib"
    with pytest.raises(LibertyReadError, match=rf"^{re.escape(str(missing))}: no such Liberty file"):
        KitLiberty(missing)

    headless = tmp_path / "headless.lib"
    headless.write_text('cell ("case") {\n}\n')
    with pytest.raises(LibertyReadError, match=rf"^{re.escape(str(headless))}: no library header before the first cell"):
        KitLiberty(headless)

    garbled = library_file(tmp_path, kit_header_text.replace("nom_voltage : 1.8000000000;", "nom_voltage : 1.8 :;", 1))
    with pytest.raises(LibertyReadError, match=rf"^{re.escape(str(garbled))}: header: does not parse"):
        KitLiberty(garbled)
