import pytest

from vetch.plan import grid_of, kit_grid
from vetch.runner import CharacterisationError
from vetch.liberty.reader import LibertyReadError

# Index points of the kit's dfrtp_1 CLK->Q tables at tt (ns, pF); no values are taken
DFRTP_1_SLEWS = [0.01, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5]
DFRTP_1_LOADS = [0.0005, 0.0013271800, 0.0035228150, 0.0093508200, 0.0248204500, 0.0658824100, 0.1748757000]
DFXTP_4_LOADS = [0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658]


def table(index_1, index_2=None):
    found = {"index_1": index_1, "values": []}
    if index_2 is not None:
        found["index_2"] = index_2
    return found


# REAL KIT

def test_dfrtp_1_grid_at_tt_is_the_index_of_its_clk_to_q_table():
    grid = kit_grid("sky130_fd_sc_hd__dfrtp_1", "tt", "Q", "CLK", "rising_edge")
    assert grid["index_1"] == pytest.approx([value * 1e-9 for value in DFRTP_1_SLEWS], rel=1e-9)
    assert grid["index_2"] == pytest.approx([value * 1e-12 for value in DFRTP_1_LOADS], rel=1e-9)


def test_grids_follow_the_drive_of_each_cell():
    dfxtp_4 = kit_grid("sky130_fd_sc_hd__dfxtp_4", "tt", "Q", "CLK", "rising_edge")
    dfrtp_1 = kit_grid("sky130_fd_sc_hd__dfrtp_1", "tt", "Q", "CLK", "rising_edge")
    assert dfxtp_4["index_2"] == pytest.approx([value * 1e-12 for value in DFXTP_4_LOADS], rel=1e-9)
    assert dfxtp_4["index_2"][-1] / dfrtp_1["index_2"][-1] == pytest.approx(3.126, abs=0.001)


def test_constraint_grid_of_dfxtp_4_at_tt():
    grid = kit_grid("sky130_fd_sc_hd__dfxtp_4", "tt", "D", "CLK", "setup_rising")
    assert grid["index_1"] == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9], rel=1e-9)
    assert grid["index_2"] == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9], rel=1e-9)


def test_ss_grid_is_read_at_ss():
    grid = kit_grid("sky130_fd_sc_hd__dfxtp_4", "ss", "D", "CLK", "hold_rising")
    assert grid["index_1"][-1] == pytest.approx(5.0e-9, rel=1e-9)


def test_arc_the_kit_does_not_hold_fails():
    with pytest.raises(LibertyReadError, match="no kit timing group for pin Q, related_pin CLK, falling_edge"):
        kit_grid("sky130_fd_sc_hd__dfxtp_4", "tt", "Q", "CLK", "falling_edge")


# INDEX OF A GROUP

KEY = ("Q", "CLK", "rising_edge", None)


def test_tables_of_a_group_with_other_points_give_their_union():
    groups = {KEY: {"cell_rise": table([1e-11, 5e-11], [1e-15, 4e-15]),
                    "cell_fall": table([1e-11, 3e-11], [1e-15, 2e-15, 4e-15])}}
    grid = grid_of(groups, "cell", "Q", "CLK", "rising_edge")
    assert grid == {"index_1": [1e-11, 3e-11, 5e-11], "index_2": [1e-15, 2e-15, 4e-15]}


def test_points_equal_within_the_index_tolerance_merge():
    groups = {KEY: {"cell_rise": table([1e-11, 5e-11], [1e-15]), "cell_fall": table([1.000001e-11, 5e-11], [1e-15])}}
    assert len(grid_of(groups, "cell", "Q", "CLK", "rising_edge")["index_1"]) == 2


def test_table_with_one_index_fails():
    groups = {KEY: {"cell_rise": table([1e-11, 5e-11])}}
    with pytest.raises(CharacterisationError, match="cell_rise has one index, the bench needs two"):
        grid_of(groups, "cell", "Q", "CLK", "rising_edge")


def test_unreadable_kit_table_fails():
    groups = {KEY: {"cell_rise": {"error": "kit cell_rise: template nokit is not in the kit header"}}}
    with pytest.raises(CharacterisationError, match="template nokit"):
        grid_of(groups, "cell", "Q", "CLK", "rising_edge")


def test_group_without_tables_fails():
    with pytest.raises(CharacterisationError, match="holds no table"):
        grid_of({KEY: {}}, "cell", "Q", "CLK", "rising_edge")
