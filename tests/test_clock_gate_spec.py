import re

import pytest

from vetch.spec import ROOT, SpecError, cell_description

CELL = "sky130_fd_sc_hd__dlclkp_2"
TEXT = (ROOT / "spec" / "cells" / "dlclkp_2.toml").read_text()
ROWS = 'statetable = ["L L : - : L", "L H : - : H", "H - : - : N"]'


def described(folder, *edits):
    """The dlclkp_2 description with each (old, new) text replaced, read from `folder`."""
    text = TEXT
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    (folder / "dlclkp_2.toml").write_text(text)
    return cell_description(CELL, folder)


def test_copy_of_the_description_is_read(tmp_path):
    description = described(tmp_path)
    assert description["clock_gate"]["enable"] == "GATE"
    assert description["kind"] == "clock_gate"


# [CLOCK_GATE] KEYS

@pytest.mark.parametrize("old, new, message", [
    ('integrated_cell = "latch_posedge"', 'integrated_cell = "latch_posedge_precontrol"',
     "integrated_cell 'latch_posedge_precontrol' is not one of"),
    ('enable = "GATE"', 'enable = "CLK"', "enable 'CLK' is not an input other than the clock CLK"),
    ('enable = "GATE"', 'enable = "GCLK"', "enable 'GCLK' is not an input other than the clock CLK"),
    ('enable = "GATE"', 'enable = "EN"', "enable 'EN' is not an input other than the clock CLK"),
    ('state = "M0"', 'state = "GATE"', "state 'GATE' must name one internal node"),
    ('state = "M0"', 'state = "CLK"', "state 'CLK' must name one internal node"),
    ('state = "M0"', 'state = "M0 M1"', "state 'M0 M1' must name one internal node"),
    (ROWS, "statetable = []", "statetable must list its rows"),
    (ROWS, 'statetable = "L L : - : L"', "statetable must list its rows"),
])
def test_wrong_clock_gate_key_is_refused(tmp_path, old, new, message):
    with pytest.raises(SpecError, match=r"\[clock_gate\]: " + re.escape(message)):
        described(tmp_path, (old, new))


@pytest.mark.parametrize("key", ["integrated_cell", "enable", "state", "statetable"])
def test_missing_clock_gate_key_is_refused(tmp_path, key):
    line = next(line for line in TEXT.splitlines() if line.startswith(f"{key} ="))
    with pytest.raises(SpecError, match=re.escape(f"[clock_gate]: missing '{key}'")):
        described(tmp_path, (line + "\n", ""))


@pytest.mark.parametrize("name", ["GCLK", "VPWR"])
def test_state_named_after_another_pin_is_refused(tmp_path, name):
    with pytest.raises(SpecError, match=re.escape(f"state '{name}' must name one internal node")):
        described(tmp_path, ('state = "M0"', f'state = "{name}"'))


# STATETABLE ROWS

@pytest.mark.parametrize("row", ["L H : H", "H : - : H", "L H L : - : H", "L H : - : H L", "L H : - :", "L H - H"])
def test_statetable_row_of_the_wrong_shape_is_refused(tmp_path, row):
    with pytest.raises(SpecError, match=re.escape(f"[clock_gate]: statetable row {row!r} is not 'CLK GATE : M0 : M0'")):
        described(tmp_path, ('"L H : - : H"', f'"{row}"'))


@pytest.mark.parametrize("row", ["L ? : - : H", "L H : - : banana"])
def test_statetable_row_with_a_garbled_value_is_refused(tmp_path, row):
    with pytest.raises(SpecError, match=re.escape(f"statetable row {row!r}")):
        described(tmp_path, ('"L H : - : H"', f'"{row}"'))


# CONSTRAINT PINS

def test_setup_on_a_pin_other_than_the_enable_is_refused(tmp_path):
    scan = ('inputs = ["CLK", "GATE"]', 'inputs = ["CLK", "GATE", "SCE"]')
    port = ('ports = ["CLK", "GATE",', 'ports = ["CLK", "GATE", "SCE",')
    arc = ('types = ["setup_rising", "hold_rising"]\noutput = "GCLK"\n',
           'types = ["setup_rising", "hold_rising"]\noutput = "GCLK"\n\n[[constraint]]\npin = "SCE"\n'
           'related_pin = "CLK"\ntypes = ["setup_rising"]\noutput = "GCLK"\n')
    described(tmp_path, scan, port)
    with pytest.raises(SpecError, match=re.escape("[[constraint]] 2: pin 'SCE' has setup_rising but is not in "
                                                  "[clock_gate] enable = 'GATE'")):
        described(tmp_path, scan, port, arc)
