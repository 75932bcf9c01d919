import numpy as np
import pytest

from frayguard import refine

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.01, 0.05]
TABLE = [[0.10, 0.20, 0.60],
         [0.13, 0.25, 0.70],
         [0.31, 0.46, 0.94]]

KIT_SLEWS = [0.01, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5]
KIT_LOADS = [0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1]


def sample(function, index_1, index_2):
    """Grid and centre tables of an analytic surface, standing in for ngspice."""
    slews, loads = np.meshgrid(index_1, index_2, indexing="ij")
    centre_slews, centre_loads = np.meshgrid(refine.centres(index_1), refine.centres(index_2), indexing="ij")
    return function(slews, loads), function(centre_slews, centre_loads)


def plane(slew, load):
    return 0.02 + 0.2 * slew + 1.5 * load


def bent(slew, load):
    return plane(slew, load) + 50 * (slew * load) ** 2


def steep(slew, load):
    return plane(slew, load) + 5000 * (slew * load) ** 2


# INTERPOLATION

def test_bilinear_in_last_interval_of_both_axes():
    # slew 0.1 in 0.05 to 0.2, t = 0.05 / 0.15 = 1/3
    # load 0.02 in 0.01 to 0.05, u = 0.01 / 0.04 = 1/4
    # at load 0.01, 0.25 + (0.46 - 0.25) / 3 = 0.32
    # at load 0.05, 0.70 + (0.94 - 0.70) / 3 = 0.78
    # between loads, 0.32 + (0.78 - 0.32) / 4 = 0.435
    assert refine.bilinear(SLEWS, LOADS, TABLE, 0.1, 0.02) == pytest.approx(0.435, rel=1e-12)
    assert refine.bilinear(SLEWS, LOADS, TABLE, 0.2, 0.05) == 0.94


@pytest.mark.parametrize("slew,load", [(0.005, 0.02), (0.25, 0.02), (0.1, 0.0005), (0.1, 0.06)])
def test_bilinear_outside_grid_fails(slew, load):
    with pytest.raises(ValueError, match="outside the grid"):
        refine.bilinear(SLEWS, LOADS, TABLE, slew, load)


def test_centre_value_is_bilinear():
    grid, centre = sample(bent, KIT_SLEWS, KIT_LOADS)
    errors = refine.centre_errors(KIT_SLEWS, KIT_LOADS, grid, centre)
    assert errors.interpolated[4, 5] == pytest.approx(
        refine.bilinear(KIT_SLEWS, KIT_LOADS, grid, errors.slews[4], errors.loads[5]), rel=1e-12)


# REFINEMENT

def test_refine_splits_only_missing_intervals():
    # x^2 y^2 bends the surface only where slew and load are both large
    flat, flat_centre = sample(plane, KIT_SLEWS, KIT_LOADS)
    curved, curved_centre = sample(bent, KIT_SLEWS, KIT_LOADS)
    tables = {"tt_025C_1v80": {"cell_rise": flat, "cell_fall": flat},
              "tt_025C_1v80_nbti25": {"cell_rise": flat, "cell_fall": curved}}
    measured = {"tt_025C_1v80": {"cell_rise": flat_centre, "cell_fall": flat_centre},
                "tt_025C_1v80_nbti25": {"cell_rise": flat_centre, "cell_fall": curved_centre}}

    result = refine.refine(KIT_SLEWS, KIT_LOADS, tables, measured)

    assert result.index_1 == pytest.approx(sorted(KIT_SLEWS + [0.3, 0.6, 1.15]))
    assert result.index_2 == pytest.approx(sorted(KIT_LOADS + [0.035, 0.075]))
    assert {(centre.i, centre.j) for centre in result.missed} == {(3, 5), (4, 4), (4, 5), (5, 4), (5, 5)}
    assert {(centre.corner, centre.table) for centre in result.missed} == {("tt_025C_1v80_nbti25", "cell_fall")}
    assert (result.missed[0].i, result.missed[0].j) == (5, 5)


def test_refine_stops_at_thirteen_points():
    index_1, index_2 = KIT_SLEWS, KIT_LOADS
    for _ in range(4):
        grid, centre = sample(steep, index_1, index_2)
        result = refine.refine(index_1, index_2, {"tt": {"cell_rise": grid}}, {"tt": {"cell_rise": centre}})
        assert len(result.index_1) <= 13 and len(result.index_2) <= 13
        assert set(index_1) <= set(result.index_1) and set(index_2) <= set(result.index_2)
        index_1, index_2 = result.index_1, result.index_2

    assert len(index_1) == 13 and len(index_2) == 13
    assert result.missed


@pytest.mark.parametrize("mild,severe", [(2, 8), (8, 2)])
def test_refine_splits_worst_interval_first(mild, severe):
    index_1 = [0.01 * (point + 1) for point in range(12)]
    index_2 = [0.001, 0.1]
    grid = np.ones((12, 2))
    centre = np.ones((11, 1))
    centre[mild, 0] = 0.96
    centre[severe, 0] = 0.92

    result = refine.refine(index_1, index_2, {"tt": {"cell_fall": grid}}, {"tt": {"cell_fall": centre}})

    split = (index_1[severe] + index_1[severe + 1]) / 2
    assert result.index_1 == pytest.approx(sorted(index_1 + [split]))
    assert result.index_2 == pytest.approx([0.001, 0.0505, 0.1])


# FINAL CHECK

@pytest.mark.parametrize("top,passed,percent", [(1.5352, True, 4.9), (1.5448, False, 5.1)])
def test_final_check_relative_bound(top, passed, percent):
    # centre (1, 1) reads (1.1 + 1.2 + 1.2 + 1.5352) / 4 = 1.2588 against 1.2 measured, +4.9%
    # or (1.1 + 1.2 + 1.2 + 1.5448) / 4 = 1.2612 against 1.2 measured, +5.1%
    # centre (0, 0) reads 1.0 against 0.98, +2.04%
    grid = [[0.9, 1.0, 1.1],
            [1.0, 1.1, 1.2],
            [1.1, 1.2, top]]
    centre = [[0.98, 1.1],
              [1.1, 1.2]]

    check = refine.final_check([0.1, 0.3, 0.5], [0.01, 0.03, 0.05], {"tt": {"cell_rise": grid}},
                               {"tt": {"cell_rise": centre}})

    assert check.passed is passed
    assert check.worst.percent == pytest.approx(percent, rel=1e-9)
    assert (check.worst.table, check.worst.corner, check.worst.point) == ("cell_rise", "tt", (0.4, 0.04))


@pytest.mark.parametrize("top,passed,ps", [(0.0296, True, 1.9), (0.0304, False, 2.1)])
def test_final_check_absolute_bound(top, passed, ps):
    # 5% of 20 ps is 1 ps, so the 2 ps bound governs
    # (0.0180 + 0.0200 + 0.0200 + 0.0296) / 4 = 0.0219, 1.9 ps over 0.0200
    # (0.0180 + 0.0200 + 0.0200 + 0.0304) / 4 = 0.0221, 2.1 ps over 0.0200
    grid = [[0.0180, 0.0200],
            [0.0200, top]]

    check = refine.final_check([0.01, 0.05], [0.001, 0.005], {"tt": {"fall_transition": grid}},
                               {"tt": {"fall_transition": [[0.0200]]}})

    assert check.passed is passed
    assert check.worst.ps == pytest.approx(ps, rel=1e-9)


@pytest.mark.parametrize("order", [("nbti25", "nbti30"), ("nbti30", "nbti25")])
def test_final_check_names_each_corner_that_misses(order):
    # nbti25 misses in two tables, cell_fall the worse (+7.5% against +6.0%), nbti30 passes
    grid = [[1.0, 1.0], [1.0, 1.0]]
    centres = {"nbti25": {"cell_rise": [[1.0 / 1.06]], "cell_fall": [[1.0 / 1.075]]},
               "nbti30": {"cell_rise": [[1.0]], "cell_fall": [[1.0 / 1.049]]}}
    tables = {corner: {"cell_rise": grid, "cell_fall": grid} for corner in order}
    check = refine.final_check([0.1, 0.5], [0.01, 0.05], tables, {corner: centres[corner] for corner in order})

    assert check.passed is False
    assert list(check.missed) == ["nbti25"]
    assert check.missed["nbti25"].table == "cell_fall"
    assert check.missed["nbti25"].percent == pytest.approx(7.5, rel=1e-9)
    assert refine.final_check([0.1, 0.5], [0.01, 0.05], {"nbti30": tables["nbti30"]},
                              {"nbti30": centres["nbti30"]}).missed == {}


# WORST CENTRE

@pytest.mark.parametrize("measured,expected", [([[1.12, 0.92]], 0), ([[0.92, 1.12]], 1)])
def test_worst_of_unequal_misses(measured, expected):
    # -0.12 / 1.12 = -10.7% beats +0.08 / 0.92 = +8.7% on magnitude
    errors = refine.centre_errors([0.01, 0.05], [0.001, 0.01, 0.1], np.ones((2, 3)), measured)
    assert refine.misses(errors, 2.5, 0.001).all()
    assert refine.worst(errors).j == expected


@pytest.mark.parametrize("grid,measured,expected", [([[1.125, 1.125, 3.375], [1.125, 1.125, 3.375]], [[1.0, 2.0]], 1),
                                                    ([[3.375, 1.125, 1.125], [3.375, 1.125, 1.125]], [[2.0, 1.0]], 0)])
def test_worst_of_tied_ratios_takes_larger_error(grid, measured, expected):
    # both centres are +12.5%, the one measured at 2.0 ns is 0.25 ns off
    # binary fractions keep the two ratios exactly equal
    errors = refine.centre_errors([0.01, 0.05], [0.001, 0.01, 0.1], grid, measured)
    ratio = refine.ratios(errors, 2.5, 0.001)
    assert ratio[0, 0] == ratio[0, 1]
    assert refine.worst(errors).j == expected


# GARBLED INPUT

@pytest.mark.parametrize("garble", ["nan grid", "nan centre", "centre shape", "grid shape", "descending", "repeated"])
def test_garbled_input_fails(garble):
    index_1, index_2 = list(KIT_SLEWS), list(KIT_LOADS)
    grid, centre = sample(bent, index_1, index_2)
    if garble == "nan grid":
        grid[2, 3] = np.nan
    elif garble == "nan centre":
        centre[5, 0] = np.nan
    elif garble == "centre shape":
        centre = grid
    elif garble == "grid shape":
        grid = grid[:, :-1]
    elif garble == "descending":
        index_1 = index_1[::-1]
    else:
        index_2[3] = index_2[2]

    with pytest.raises(ValueError):
        refine.refine(index_1, index_2, {"tt": {"cell_rise": grid}}, {"tt": {"cell_rise": centre}})
    if "centre" not in garble:
        with pytest.raises(ValueError):
            refine.bilinear(index_1, index_2, grid, 0.3, 0.03)
