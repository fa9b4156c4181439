import pytest

from vetch.logic import LogicError, parse
from vetch.spec import ROOT, SpecError, cell_description

CELLS = ROOT / "spec" / "cells"
CASE_FOLDERS = [ROOT / "tests" / "cases" / "liberty", ROOT / "tests" / "cases" / "cells"]
ROWS = '["L L : - : L", "L H : - : H", "H - : - : N"]'
NEGEDGE_ROWS = '["H L : - : L", "H H : - : H", "L - : - : N"]'
SCAN_TYPES = 'D = "data"\nSCD = "scan_in"\nSCE = "scan_enable"'
SCAN_SIGNALS = 'SCE = "test_scan_enable"'
SCAN_FUNCTION = 'next_state = "(D&!SCE) | (SCD&SCE)"'
INVERTED_FUNCTION = 'next_state = "(D&SCE) | (SCD&!SCE)"'
TEST_NEXT_STATE = 'next_state = "D"'
NO_TEST_CELL = ('[test_cell]\nnext_state = "D"\nsignal_type = { SCD = "test_scan_in", SCE = "test_scan_enable", '
                'Q = "test_scan_out", Q_N = "test_scan_out_inverted" }\n', "")


def described(folder, cell, *edits):
    """The committed description of `cell` with each (old, new) text replaced once, read through the spec reader
    from `folder`."""
    text = (CELLS / f"{cell}.toml").read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    (folder / f"{cell}.toml").write_text(text)
    return cell_description(f"sky130_fd_sc_hd__{cell}", folder)


def refused(folder, cell, edits, message):
    with pytest.raises(SpecError) as refusal:
        described(folder, cell, *edits)
    separator = "" if message.startswith(":") else " "
    assert str(refusal.value) == f"{folder / (cell + '.toml')}{separator}{message}"


def gate_rows(rows, kind="latch_posedge"):
    return [('integrated_cell = "latch_posedge"', f'integrated_cell = "{kind}"'), (f"statetable = {ROWS}",
                                                                                     f"statetable = {rows}")]


# DESCRIPTIONS THAT STAND

def test_committed_descriptions_are_accepted():
    names = sorted(path.stem for path in CELLS.glob("*.toml"))
    assert names == ["dfrtp_1", "dfxtp_4", "dlclkp_2", "dlxtn_1", "edfxtp_1", "sdfxbp_1"]
    for name in names:
        assert cell_description(f"sky130_fd_sc_hd__{name}")["name"] == f"sky130_fd_sc_hd__{name}"


@pytest.mark.parametrize("path", sorted(path for folder in CASE_FOLDERS for path in folder.glob("*.toml")),
                         ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_case_descriptions_are_accepted(path):
    assert cell_description(f"sky130_fd_sc_hd__{path.stem}", path.parent)["name"].endswith(path.stem)


# CLOCK GATE STATETABLE

def test_enable_latched_high_while_the_clock_is_low_is_refused(tmp_path):
    refused(tmp_path, "dlclkp_2", [('"L L : - : L"', '"L L : - : H"')],
            "[clock_gate]: statetable row 'L L : - : H' gives H at CLK=L GATE=L M0=L, but the latch_posedge latch "
            "follows GATE while CLK is low, so the next M0 is L")


@pytest.mark.parametrize("old, new, level, expected, reason", [
    ("L H : - : H", "L H : - : L", "CLK=L GATE=H M0=L", "H", "follows GATE while CLK is low"),
    ("L L : - : L", "L L : - : N", "CLK=L GATE=L M0=H", "L", "follows GATE while CLK is low"),
    ("L H : - : H", "L H : - : X", "CLK=L GATE=H M0=L", "H", "follows GATE while CLK is low"),
    ("H - : - : N", "H - : - : L", "CLK=H GATE=L M0=H", "H", "holds while CLK is high"),
    ("H - : - : N", "H - : - : H", "CLK=H GATE=L M0=L", "L", "holds while CLK is high"),
    ("H - : - : N", "H - : - : -", "CLK=H GATE=L M0=L", "L", "holds while CLK is high"),
])
def test_one_row_against_the_latch_is_refused(tmp_path, old, new, level, expected, reason):
    refused(tmp_path, "dlclkp_2", [(f'"{old}"', f'"{new}"')],
            f"[clock_gate]: statetable row {new!r} gives {new.split()[-1]} at {level}, but the latch_posedge latch "
            f"{reason}, so the next M0 is {expected}")


@pytest.mark.parametrize("rows", [
    '["L L : - : L", "L H : - : H", "H - : L : L", "H - : H : H"]',
    '["L L : L : L", "L L : H : L", "L H : L : H", "L H : H : H", "H - : - : N"]',
    '["L L : - : L", "L H : - : H", "H - : - : N", "H L : L : L"]',
    '["H - : - : N", "L H : - : H", "L L : - : L"]',
])
def test_rows_that_agree_with_the_latch_are_accepted(tmp_path, rows):
    assert described(tmp_path, "dlclkp_2", (f"statetable = {ROWS}", f"statetable = {rows}"))


def test_overlapping_row_that_disagrees_is_refused(tmp_path):
    refused(tmp_path, "dlclkp_2", [(f"statetable = {ROWS}",
                                    'statetable = ["L L : - : L", "L H : - : H", "H - : - : N", "H L : L : H"]')],
            "[clock_gate]: statetable row 'H L : L : H' gives H at CLK=H GATE=L M0=L, but the latch_posedge latch "
            "holds while CLK is high, so the next M0 is L")


@pytest.mark.parametrize("rows, level", [
    ('["L L : - : L", "H - : - : N"]', "CLK=L GATE=H M0=L"),
    ('["L L : - : L", "L H : - : H", "H - : L : L"]', "CLK=H GATE=L M0=H"),
    ('["L L : - : L", "L H : L : H", "H - : - : N"]', "CLK=L GATE=H M0=H"),
])
def test_level_no_row_covers_is_refused(tmp_path, rows, level):
    refused(tmp_path, "dlclkp_2", [(f"statetable = {ROWS}", f"statetable = {rows}")],
            f"[clock_gate]: no statetable row covers {level}")


def test_negedge_gate_with_posedge_rows_is_refused(tmp_path):
    refused(tmp_path, "dlclkp_2", gate_rows(ROWS, "latch_negedge"),
            "[clock_gate]: statetable row 'L L : - : L' gives L at CLK=L GATE=L M0=H, but the latch_negedge latch "
            "holds while CLK is low, so the next M0 is H")


def test_posedge_gate_with_negedge_rows_is_refused(tmp_path):
    refused(tmp_path, "dlclkp_2", gate_rows(NEGEDGE_ROWS),
            "[clock_gate]: statetable row 'L - : - : N' gives N at CLK=L GATE=L M0=H, but the latch_posedge latch "
            "follows GATE while CLK is low, so the next M0 is L")


def test_negedge_gate_with_its_own_rows_is_accepted(tmp_path):
    description = described(tmp_path, "dlclkp_2", *gate_rows(NEGEDGE_ROWS, "latch_negedge"))
    assert description["clock_gate"]["integrated_cell"] == "latch_negedge"


# Both gate types are level latches, so an edge in a row is refused even where the levels would agree
@pytest.mark.parametrize("row, edge", [("R L : - : L", "R"), ("F L : - : L", "F"), ("~R L : - : L", "~R"),
                                       ("L ~F : - : L", "~F")])
def test_edge_in_a_level_latch_table_is_refused(tmp_path, row, edge):
    refused(tmp_path, "dlclkp_2", [('"L L : - : L"', f'"{row}"')],
            f"[clock_gate]: statetable row {row!r} holds the edge {edge}, but a latch_posedge clock gate latches its "
            f"enable by level, so its rows hold levels only")


# SCAN SECTIONS AGAINST THE FF NEXT_STATE

def test_test_cell_next_state_of_the_scan_input_is_refused(tmp_path):
    refused(tmp_path, "sdfxbp_1", [(TEST_NEXT_STATE, 'next_state = "!SCD"')],
            "[test_cell]: next_state '!SCD' is not [ff] next_state '(D&!SCE) | (SCD&SCE)' with scan disabled; they "
            "differ at D=L SCD=L SCE=L; D=H SCD=H SCE=L")


def test_test_cell_next_state_wrong_at_one_level_is_refused(tmp_path):
    refused(tmp_path, "sdfxbp_1", [(TEST_NEXT_STATE, 'next_state = "D&SCD"')],
            "[test_cell]: next_state 'D&SCD' is not [ff] next_state '(D&!SCE) | (SCD&SCE)' with scan disabled; they "
            "differ at D=H SCD=L SCE=L")


@pytest.mark.parametrize("next_state", ["D&!SCE", "D|(SCD&SCE)", "(D&!SCE) | (SCD&SCE)", "D & (SCE | !SCE)"])
def test_test_cell_next_state_equal_with_scan_disabled_is_accepted(tmp_path, next_state):
    described(tmp_path, "sdfxbp_1", (TEST_NEXT_STATE, f'next_state = "{next_state}"'))


def test_swapped_nextstate_types_are_refused(tmp_path):
    refused(tmp_path, "sdfxbp_1", [('D = "data"\nSCD = "scan_in"', 'D = "scan_in"\nSCD = "data"')],
            "[nextstate_type] D: a scan_in pin must be followed by the next state with scan enabled, but [ff] "
            "next_state '(D&!SCE) | (SCD&SCE)' differs from D at D=H SCD=L SCE=H; D=L SCD=H SCE=H")


def test_data_typed_on_the_scan_input_is_refused(tmp_path):
    refused(tmp_path, "sdfxbp_1", [('D = "data"\nSCD = "scan_in"', 'D = "data"\nSCD = "data"')],
            "[nextstate_type] SCD: a data pin must be followed by the next state with scan disabled, but [ff] "
            "next_state '(D&!SCE) | (SCD&SCE)' differs from SCD at D=L SCD=H SCE=L; D=H SCD=L SCE=L")


def test_scan_input_followed_at_all_but_one_level_is_refused(tmp_path):
    refused(tmp_path, "sdfxbp_1", [(SCAN_FUNCTION, 'next_state = "(D&!SCE) | (SCD&SCE&D)"')],
            "[nextstate_type] SCD: a scan_in pin must be followed by the next state with scan enabled, but [ff] "
            "next_state '(D&!SCE) | (SCD&SCE&D)' differs from SCD at D=L SCD=H SCE=H")


def test_inverted_scan_enable_with_the_committed_function_is_refused(tmp_path):
    refused(tmp_path, "sdfxbp_1", [(SCAN_SIGNALS, 'SCE = "test_scan_enable_inverted"')],
            "[test_cell]: next_state 'D' is not [ff] next_state '(D&!SCE) | (SCD&SCE)' with scan disabled; they "
            "differ at D=L SCD=H SCE=H; D=H SCD=L SCE=H")


def test_inverted_scan_enable_with_an_inverted_function_is_accepted(tmp_path):
    described(tmp_path, "sdfxbp_1", (SCAN_SIGNALS, 'SCE = "test_scan_enable_inverted"'),
              (SCAN_FUNCTION, INVERTED_FUNCTION))


def test_inverted_function_without_the_inverted_signal_type_is_refused(tmp_path):
    refused(tmp_path, "sdfxbp_1", [(SCAN_FUNCTION, INVERTED_FUNCTION)],
            "[test_cell]: next_state 'D' is not [ff] next_state '(D&SCE) | (SCD&!SCE)' with scan disabled; they "
            "differ at D=L SCD=H SCE=L; D=H SCD=L SCE=L")


def test_nextstate_type_alone_is_checked_against_the_function(tmp_path):
    assert "test_cell" not in described(tmp_path, "sdfxbp_1", NO_TEST_CELL)
    refused(tmp_path, "sdfxbp_1", [NO_TEST_CELL, ('D = "data"\nSCD = "scan_in"', 'D = "scan_in"\nSCD = "data"')],
            "[nextstate_type] D: a scan_in pin must be followed by the next state with scan enabled, but [ff] "
            "next_state '(D&!SCE) | (SCD&SCE)' differs from D at D=H SCD=L SCE=H; D=L SCD=H SCE=H")


def test_scan_input_without_a_scan_enable_is_refused(tmp_path):
    refused(tmp_path, "sdfxbp_1", [(SCAN_TYPES, 'SCD = "scan_in"'), NO_TEST_CELL],
            "[nextstate_type] SCD: a scan_in pin needs a scan enable (nextstate_type scan_enable or signal_type "
            "test_scan_enable)")


def test_scan_enable_from_the_signal_type_alone_is_used(tmp_path):
    described(tmp_path, "sdfxbp_1", (SCAN_TYPES, 'D = "data"\nSCD = "scan_in"'))


def test_two_scan_enables_are_refused(tmp_path):
    refused(tmp_path, "sdfxbp_1", [('SCD = "test_scan_in"', 'SCD = "test_scan_enable"')],
            ": ['SCD', 'SCE'] are each marked as the scan enable (nextstate_type "
            "scan_enable or signal_type test_scan_enable), and a scan flip-flop has one")


ENABLE_TYPES = '[nextstate_type]\nD = "data"\nDE = "load"\n\n[functions]'


def test_data_pin_of_an_enable_flop_may_hold_the_state(tmp_path):
    described(tmp_path, "edfxtp_1", ("[functions]", ENABLE_TYPES))


def test_data_pin_of_an_enable_flop_that_inverts_the_state_is_refused(tmp_path):
    refused(tmp_path, "edfxtp_1", [("[functions]", ENABLE_TYPES), ("(IQ&!DE)", "(!IQ&!DE)")],
            "[nextstate_type] D: a data pin must be followed by the next state, but [ff] next_state "
            "'(D&DE) | (!IQ&!DE)' differs from D at D=L DE=L IQ=L; D=H DE=L IQ=H")


# REPEATED ARCS

CONSTRAINT = '\n[[constraint]]\npin = "D"\nrelated_pin = "CLK"\ntypes = [{types}]\noutput = "Q"\n'


def test_constraint_written_twice_is_refused(tmp_path):
    text = (CELLS / "dfxtp_4.toml").read_text()
    block = text[text.index("[[constraint]]"):]
    refused(tmp_path, "dfxtp_4", [(block, f"{block}\n{block}")],
            ": [[constraint]] 1 and [[constraint]] 2 both describe the setup_rising arc of D to CLK")


def test_constraint_sharing_one_timing_type_is_refused(tmp_path):
    refused(tmp_path, "dfxtp_4", [('output = "Q"\n', 'output = "Q"\n' + CONSTRAINT.format(types='"hold_rising"'))],
            ": [[constraint]] 1 and [[constraint]] 2 both describe the hold_rising arc of D to CLK")


def test_constraint_of_another_timing_type_is_accepted(tmp_path):
    described(tmp_path, "dfxtp_4", ('output = "Q"\n', 'output = "Q"\n' + CONSTRAINT.format(types='"setup_falling"')))


def test_constraint_whose_when_differs_in_blanks_alone_is_refused(tmp_path):
    refused(tmp_path, "sdfxbp_1", [('when = "!D&SCD"', 'when = " D & !SCD "')],
            ": [[constraint]] 3 and [[constraint]] 4 both describe the setup_rising arc of SCE to CLK when "
            "' D & !SCD '")


def test_constraint_whose_when_differs_is_accepted(tmp_path):
    described(tmp_path, "sdfxbp_1", ('when = "!D&SCD"', 'when = "D&SCD"'))


def test_constraint_with_and_without_when_is_accepted(tmp_path):
    described(tmp_path, "dfxtp_4", ('output = "Q"\n', 'output = "Q"\nwhen = "D"\n'
                                                      + CONSTRAINT.format(types='"setup_rising"')))


DELAY = ('[[delay]]\npin = "Q"\nrelated_pin = "CLK"\ntiming_type = "rising_edge"\ntiming_sense = "non_unate"\n'
         'data = "D"\n')


def test_delay_written_twice_is_refused(tmp_path):
    refused(tmp_path, "sdfxbp_1", [("# Constraint arcs", DELAY + "\n# Constraint arcs")],
            ": [[delay]] 1 and [[delay]] 3 both describe the rising_edge arc of Q to CLK")


def test_delay_whose_when_differs_in_blanks_alone_is_refused(tmp_path):
    refused(tmp_path, "dfxtp_4", [('data = "D"\n', 'data = "D"\nwhen = "!D"\n\n' + DELAY + 'when = "! D"\n')],
            ": [[delay]] 1 and [[delay]] 2 both describe the rising_edge arc of Q to CLK when '! D'")


def test_delay_of_another_output_on_the_same_clock_edge_is_accepted(tmp_path):
    assert [arc["pin"] for arc in described(tmp_path, "sdfxbp_1")["delay"]] == ["Q", "Q_N"]


# CLOCK GATE OUTPUT

def test_gated_clock_without_the_state_node_is_refused(tmp_path):
    refused(tmp_path, "dlclkp_2", [('GCLK = "(CLK*M0)"', 'GCLK = "(CLK*GATE)"')],
            "[functions]: no output function names the clock gate's state M0, so no output is gated by the latched "
            "enable")


def test_gated_clock_that_names_the_state_node_is_accepted(tmp_path):
    described(tmp_path, "dlclkp_2", ('GCLK = "(CLK*M0)"', 'GCLK = "CLK & M0 & GATE"'))


# GARBLED EXPRESSIONS

@pytest.mark.parametrize("cell, old, new, key", [
    ("dfxtp_4", 'Q = "IQ"', 'Q = "IQ)"', "[functions] Q"),
    ("dfxtp_4", 'next_state = "D"', 'next_state = "D&"', "[ff] next_state"),
    ("dfxtp_4", 'clocked_on = "CLK"', 'clocked_on = "(CLK"', "[ff] clocked_on"),
    ("dfrtp_1", 'clear = "!RESET_B"', 'clear = "!RESET_B$"', "[ff] clear"),
    ("dfrtp_1", 'clear = "!RESET_B"', 'clear = "!RESET_B"\npreset = ""', "[ff] preset"),
    ("dlxtn_1", 'enable = "!GATE_N"', 'enable = "!GATE_N)"', "[latch] enable"),
    ("dlxtn_1", 'data_in = "D"', 'data_in = "(D"', "[latch] data_in"),
    ("sdfxbp_1", 'when = "SCE"', 'when = "SCE | "', "[[constraint]] 2 when"),
    ("dfxtp_4", 'data = "D"', 'data = "D"\nwhen = "!(D"', "[[delay]] 1 when"),
    ("sdfxbp_1", TEST_NEXT_STATE, 'next_state = "D SCD)"', "[test_cell] next_state"),
    ("dlclkp_2", 'GCLK = "(CLK*M0)"', 'GCLK = "(CLK*M0"', "[functions] GCLK"),
])
def test_garbled_expression_names_its_file_and_key(tmp_path, cell, old, new, key):
    value = new.split(" = ")[-1].strip('"')
    with pytest.raises(LogicError) as garbled:
        parse(value)
    refused(tmp_path, cell, [(old, new)], f"{key}: {garbled.value}")


def test_unclosed_function_names_its_file_and_key(tmp_path):
    refused(tmp_path, "dfxtp_4", [('Q = "IQ"', 'Q = "(IQ"')], "[functions] Q: '(IQ': unclosed parenthesis")


@pytest.mark.parametrize("cell, old, new, message", [
    ("dfxtp_4", 'Q = "IQ"', "Q = 1", "[functions]: Q 1 is not an expression"),
    ("dfxtp_4", 'next_state = "D"', 'next_state = ["D"]', "[ff]: next_state ['D'] is not an expression"),
    ("sdfxbp_1", 'when = "SCE"', "when = true", "[[constraint]] 2: when True is not an expression"),
])
def test_expression_that_is_not_text_is_refused(tmp_path, cell, old, new, message):
    refused(tmp_path, cell, [(old, new)], message)
