import pytest

from vetch.grid import bilinear

# Uneven steps on both axes, rows and columns differing
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 6.0]
VALUES = [[1.0, 4.0, 10.0],
          [2.0, 7.0, 20.0],
          [5.0, 13.0, 40.0]]
TRANSPOSED = [list(column) for column in zip(*VALUES)]


@pytest.mark.parametrize("x, y, expected", [
    # both first intervals, u = v = 0.25: 0.5625 * 1 + 0.1875 * 2 + 0.1875 * 4 + 0.0625 * 7
    (0.25, 0.5, 2.125),
    # both last intervals, u = v = 0.75: 0.0625 * 7 + 0.1875 * 13 + 0.1875 * 20 + 0.5625 * 40
    (2.5, 5.0, 29.125),
    # first interval of index_1, last of index_2, u = 0.5, v = 0.25: 0.375 * (4 + 7) + 0.125 * (10 + 20)
    (0.5, 3.0, 7.875),
    # last interval of index_1, first of index_2, u = v = 0.5: (2 + 5 + 7 + 13) / 4
    (2.0, 1.0, 6.75),
])
def test_off_grid(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("i, j", [(0, 0), (1, 2), (2, 0), (2, 2), (1, 1)])
def test_grid_points(i, j):
    assert bilinear(INDEX_1, INDEX_2, VALUES, INDEX_1[i], INDEX_2[j]) == pytest.approx(VALUES[i][j], rel=1e-12)


def test_axes_not_interchangeable():
    # u = 0.5, v = 0.25: 0.375 * (2 + 7) + 0.125 * (5 + 13)
    assert bilinear(INDEX_1, INDEX_2, TRANSPOSED, 0.5, 3.0) == pytest.approx(5.625)
    assert bilinear(INDEX_1, INDEX_2, TRANSPOSED, 0.5, 3.0) != pytest.approx(7.875)
    assert bilinear(INDEX_2, INDEX_1, TRANSPOSED, 3.0, 0.5) == pytest.approx(7.875)


@pytest.mark.parametrize("x, y", [(-0.1, 1.0), (3.1, 1.0), (1.0, -0.5), (1.0, 6.5), (4.0, 7.0)])
def test_outside_refused(x, y):
    with pytest.raises(ValueError):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


def test_rounding_at_the_ends():
    index = [1.0000000000000001e-11, 5e-10, 1.5000000000000002e-09]
    values = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
    assert bilinear(index, index, values, 1e-11, 1.5e-9) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        bilinear(index, index, values, 0.9e-11, 1.5e-9)


def test_shape_checked():
    with pytest.raises(ValueError):
        bilinear(INDEX_1, INDEX_2, VALUES[:2], 1.0, 1.0)
    with pytest.raises(ValueError):
        bilinear(INDEX_1[:2], INDEX_2, VALUES, 0.5, 1.0)
