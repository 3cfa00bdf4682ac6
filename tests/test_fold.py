"""Folding devices into fingers that fit their strip."""

import pytest

from gistcellsynth import fold, rules
from gistcellsynth.netlist import Device

TABLE = rules.load()


def device(kind="p", w=0.895, m=1, nf=1, name="M0"):
    body = "VPB" if kind == "p" else "VNB"
    return Device(name, kind, "Y", "A", "VPWR" if kind == "p" else "VGND", body, w, 0.15, m, nf, 1)


def widths(group):
    return [finger.w for finger in group.fingers]


# P strip: 0.895 wide

@pytest.mark.parametrize("w, expected", [
    (0.89, [0.89]),
    (0.895, [0.895]),
    (0.9, [0.45, 0.45]),
])
def test_p_widths_under_at_and_over_the_strip(w, expected):
    assert widths(fold.fold(device("p", w), TABLE)) == expected


# N strip: 0.42 wide, which is also the nfet floor

def test_n_width_at_the_strip_is_one_finger():
    assert widths(fold.fold(device("n", 0.42), TABLE)) == [0.42]


def test_n_width_just_over_the_strip_cannot_fold():
    # two fingers of 0.2125 would sit under the 0.42 floor
    with pytest.raises(fold.FoldError, match="M0: W=0.425 cannot be cut"):
        fold.fold(device("n", 0.425), TABLE)


def test_n_width_twice_the_strip():
    assert widths(fold.fold(device("n", 0.84), TABLE)) == [0.42, 0.42]


# widths that do not divide evenly

def test_three_fingers_round_to_the_grid_within_half_a_percent():
    group = fold.fold(device("p", 2.0), TABLE)
    assert widths(group) == [0.665, 0.665, 0.665]
    assert abs(sum(widths(group)) - 2.0) <= 0.005 * 2.0


def test_a_width_whose_even_split_is_off_grid_keeps_its_sum():
    # 0.905 / 2 = 0.4525: two equal fingers would be 0.9 or 0.91, 0.55% off
    group = fold.fold(device("p", 0.905), TABLE)
    assert sorted(widths(group)) == [0.45, 0.455]
    assert sum(widths(group)) == pytest.approx(0.905)


def test_finger_widths_differ_by_at_most_one_step():
    for total, count in ((1.0, 3), (2.005, 4), (0.9, 2)):
        parts = fold.finger_widths(total, count, TABLE.grid)
        assert len(parts) == count
        assert max(parts) - min(parts) <= TABLE.grid + 1e-9
        assert sum(parts) == pytest.approx(round(total / TABLE.grid) * TABLE.grid)


# m and nf on input

@pytest.mark.parametrize("kind, w, m, nf, expected", [
    ("p", 0.5, 3, 1, [0.5, 0.5, 0.5]),
    ("n", 0.84, 1, 2, [0.42, 0.42]),
    ("p", 1.0, 1, 2, [0.5, 0.5]),
    ("p", 0.6, 2, 1, [0.6, 0.6]),
    ("p", 1.2, 1, 1, [0.6, 0.6]),
])
def test_multiplier_and_fingers_on_input(kind, w, m, nf, expected):
    assert widths(fold.fold(device(kind, w, m, nf), TABLE)) == expected


def test_fingers_keep_the_device_nets_and_stay_one_group():
    group = fold.fold(device("p", 1.79, name="MP1"), TABLE)
    assert group.device.name == "MP1" and group.gate == "A" and group.kind == "p"
    assert [f.index for f in group.fingers] == [0, 1]
    for finger in group.fingers:
        assert (finger.device, finger.drain, finger.gate, finger.source) == ("MP1", "Y", "A", "VPWR")
    assert group.width == pytest.approx(1.79)


def test_fold_all_keeps_netlist_order():
    groups = fold.fold_all([device("n", 0.42, name="MN0"), device("p", 1.79, name="MP0")], TABLE)
    assert [g.device.name for g in groups] == ["MN0", "MP0"]
    assert [len(g.fingers) for g in groups] == [1, 2]
