"""The gcs7t rule table and the template limits rules.py holds it to."""

import dataclasses
import json
import re
import tomllib
from pathlib import Path

import pytest

from gistcellsynth import rules
from gistcellsynth.rules import RuleError

TABLE = Path(__file__).resolve().parents[1] / "rules" / "gcs7t.toml"
STEP = 0.005


# Table writer

def _toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        pairs = (f"{json.dumps(key)} = {_toml_value(item)}" for key, item in value.items())
        return "{ " + ", ".join(pairs) + " }"
    raise TypeError(f"no TOML form for {value!r}")


def write_table(path: Path, data: dict) -> Path:
    lines = []
    for section, entries in data.items():
        lines.append(f"[{section}]")
        lines.extend(f"{json.dumps(key)} = {_toml_value(value)}" for key, value in entries.items())
        lines.append("")
    path.write_text("\n".join(lines))
    return path


def table_data() -> dict:
    return tomllib.loads(TABLE.read_text())


def edited(tmp_path: Path, key: str, value) -> Path:
    """Copy of the real table with one dotted key (template.height, kit.grid.value) set."""
    data = table_data()
    *parents, last = key.split(".")
    entry = data
    for part in parents:
        entry = entry[part]
    entry[last] = value
    return write_table(tmp_path / "edited.toml", data)


def refusal(path: Path) -> str:
    """The reason a table is refused, after the file and line that every refusal starts with."""
    with pytest.raises(RuleError) as caught:
        rules.load(path)
    match = re.match(rf"^{re.escape(str(path))}(?::\d+)?: (.*)$", str(caught.value), re.S)
    assert match, str(caught.value)
    return match.group(1)


@pytest.fixture(scope="module")
def table():
    return rules.load(TABLE)


# Real table

def test_real_table_loads(table):
    assert table.path == TABLE
    assert table.site == "gcs7t"
    assert table.height == 2.38
    assert table.grid == 0.005
    assert table.layer("poly") == (66, 20)
    assert table.devices["nmos"] == "nfet_01v8_lvt"
    assert table.kit["gate_l_min"].rule == "poly.1a"
    assert table.kit["gate_l_min"].deck == "klayout"
    assert isinstance(table.max_graded_run, int)


def test_default_path_is_the_real_table():
    assert rules.load().template == rules.load(TABLE).template


def test_writer_round_trip(tmp_path, table):
    copy = rules.load(write_table(tmp_path / "copy.toml", table_data()))
    assert copy.template == table.template
    assert copy.kit == table.kit
    assert copy.layers == table.layers


def test_strips(table):
    # margin 0.235, wn 0.42 and wp 0.895 in a 2.38 cell
    assert table.n_strip == pytest.approx((0.235, 0.655))
    assert table.p_strip == pytest.approx((1.25, 2.145))


def test_free_met1_tracks(table):
    assert table.met1_tracks == [0.17, 0.51, 0.85, 1.19, 1.53, 1.87, 2.21]
    assert table.free_met1_tracks == [0.51, 0.85, 1.19, 1.53, 1.87]


def test_break_width(table):
    # contacted end 0.055 + 0.17 + 0.04 beats poly.7's 0.25
    assert table.break_width == pytest.approx(0.15 + 2 * 0.265 + 0.27)
    assert table.break_width == pytest.approx(0.95)


def test_gate_contact_row(table):
    assert table.pcon_y == pytest.approx((0.845, 1.015))


def test_li1_tracks(table):
    assert table.li1_tracks(0.92) == [0.23, 0.69]


# Template limits

REFUSED = [
    ("kit.nfet_w_min.value", 0.415, "kit.nfet_w_min"),
    ("template.height", 2.39, "template.height"),
    ("template.rail_width", 0.47, "template.rail_width"),
    ("template.site_width", 0.465, "template.site_width"),
    ("kit.gate_l_min.value", 0.145, "kit.gate_l_min"),
    ("template.strip_margin", 0.23, "template.strip_margin"),
    ("template.wn_max", 0.415, "template.wn_max"),
    ("template.channel", 0.59, "template.channel"),
    ("template.nwell_y", 1.0325, "template.nwell_y"),
    ("template.tap_spacing", 27.62, "template.tap_spacing"),
    ("template.tap_spacing", 28.52, "template.tap_spacing"),
    ("template.pad_grade", 0.015, "template.pad_grade"),
    ("template.max_graded_run", 6, "template.max_graded_run"),
    ("template.gate_l_max", 0.145, "template.gate_l_max"),
    ("template.gate_l_max", 0.645, "template.gate_l_max"),
    ("devices.nmos", "nfet_01v8", "devices.nmos"),
    ("layers.poly", [66, 21], "layers.poly"),
]


@pytest.mark.parametrize("key, value, named", REFUSED)
def test_one_step_past_limit_refused(tmp_path, key, value, named):
    assert refusal(edited(tmp_path, key, value)).startswith(f"{named}: ")


@pytest.mark.parametrize("key, value", [("template.wp_max", 0.9), ("template.wn_max", 0.425)])
def test_strips_that_do_not_fit_refused(tmp_path, key, value):
    message = refusal(edited(tmp_path, key, value))
    assert message.startswith("template.wn_max + template.wp_max: ")
    assert "do not fit" in message


def test_off_grid_message(tmp_path):
    assert "off the 5 nm grid" in refusal(edited(tmp_path, "template.nwell_y", 1.0325))


def test_latchup_message(tmp_path):
    message = refusal(edited(tmp_path, "template.tap_spacing", 28.52))
    assert "latch-up" in message


ACCEPTED = [
    ("kit.gate_l_min.value", 0.155),
    ("template.wp_max", 0.89),
    ("template.tap_spacing", 28.06),
    ("template.max_graded_run", 4),
    ("template.gate_l_max", 0.64),
]


@pytest.mark.parametrize("key, value", ACCEPTED)
def test_one_step_inside_limit_loads(tmp_path, key, value):
    loaded = rules.load(edited(tmp_path, key, value))
    *_, name = key.removesuffix(".value").split(".")
    assert getattr(loaded, name) == value


# Well, implant and lvtn heights

def window(table, key: str) -> tuple[float, float]:
    n_top, p_bottom = table.n_strip[1], table.p_strip[0]
    if key == "nwell_y":
        low = n_top + table.ndiff_nwell_space
        high = p_bottom - table.nwell_enclose_pdiff
    elif key == "implant_y":
        low = max(n_top + table.implant_enclose_diff, table.pcon_y[1] + table.pcon_psdm_space)
        high = p_bottom - table.implant_enclose_diff
    else:
        low = n_top + table.lvtn_enclose_gate
        high = p_bottom - table.lvtn_fet_space
    return round(low, 6), round(high, 6)


@pytest.mark.parametrize("key, low, high", [
    ("nwell_y", 0.995, 1.07),
    ("implant_y", 1.125, 1.125),
    ("lvtn_y", 0.835, 0.89),
])
def test_window_by_hand(table, key, low, high):
    assert window(table, key) == pytest.approx((low, high))
    assert low <= getattr(table, key) <= high


@pytest.mark.parametrize("key", ["nwell_y", "implant_y", "lvtn_y"])
def test_window_edges_load(tmp_path, table, key):
    for edge in window(table, key):
        assert getattr(rules.load(edited(tmp_path, f"template.{key}", edge)), key) == edge


@pytest.mark.parametrize("key", ["nwell_y", "implant_y", "lvtn_y"])
@pytest.mark.parametrize("side", [-1, 1])
def test_window_step_outside_refused(tmp_path, table, key, side):
    low, high = window(table, key)
    outside = round((low - STEP) if side < 0 else (high + STEP), 6)
    assert refusal(edited(tmp_path, f"template.{key}", outside)).startswith(f"template.{key}: ")


@pytest.mark.parametrize("value", [1.12, 1.13])
def test_implant_y_has_no_slack(tmp_path, value):
    assert refusal(edited(tmp_path, "template.implant_y", value)).startswith("template.implant_y: ")


# Kit citations

def test_kit_value_without_citation(tmp_path):
    path = edited(tmp_path, "kit.poly_space", {"value": 0.21, "deck": "klayout"})
    message = refusal(path)
    assert message.startswith("kit.poly_space: ")
    assert "rule or source" in message


def test_kit_value_with_empty_rule(tmp_path):
    path = edited(tmp_path, "kit.poly_space", {"value": 0.21, "rule": " ", "deck": "klayout"})
    assert refusal(path).startswith("kit.poly_space: ")


def test_unknown_deck(tmp_path):
    path = edited(tmp_path, "kit.poly_space.deck", "nodeck")
    message = refusal(path)
    assert message.startswith("kit.poly_space: ")
    assert "deck" in message


def test_magic_deck_loads(tmp_path):
    loaded = rules.load(edited(tmp_path, "kit.poly_space.deck", "magic"))
    assert loaded.kit["poly_space"].deck == "magic"


# Unreadable tables

def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(RuleError) as caught:
        rules.load(path)
    assert str(caught.value) == f"{path}: cannot read the rule table: No such file or directory"


def test_a_refusal_names_the_line_of_its_key(tmp_path):
    path = edited(tmp_path, "template.height", 2.72)
    number = next(n for n, line in enumerate(path.read_text().splitlines(), 1) if line.startswith('"height" ='))
    with pytest.raises(RuleError) as caught:
        rules.load(path)
    assert str(caught.value).startswith(f"{path}:{number}: template.height: ")


def test_a_garbled_table_names_its_line(tmp_path):
    path = tmp_path / "garbled.toml"
    text = TABLE.read_text()
    number = next(n for n, line in enumerate(text.splitlines(), 1) if line.startswith("height = 2.38"))
    path.write_text(text.replace("height = 2.38", "height = = 2.38"))
    with pytest.raises(RuleError) as caught:
        rules.load(path)
    assert str(caught.value).startswith(f"{path}:{number}: not valid TOML: ")


def test_invalid_toml(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(TABLE.read_text().replace("height = 2.38", "height = = 2.38"))
    assert "not valid TOML" in refusal(path)


def test_missing_template_section(tmp_path):
    data = table_data()
    del data["template"]
    assert "[template]" in refusal(write_table(tmp_path / "short.toml", data))


def test_template_value_as_string(tmp_path):
    message = refusal(edited(tmp_path, "template.height", "2.38"))
    assert message.startswith("template.height: ")
    assert "not a number" in message


def test_kit_value_as_string(tmp_path):
    message = refusal(edited(tmp_path, "kit.nfet_w_min.value", "0.42"))
    assert message.startswith("kit.nfet_w_min: ")


def test_missing_template_key(tmp_path):
    data = table_data()
    del data["template"]["channel"]
    assert refusal(write_table(tmp_path / "short.toml", data)).startswith("template.channel: ")


def test_missing_layer(tmp_path):
    data = table_data()
    del data["layers"]["lvtn"]
    assert refusal(write_table(tmp_path / "short.toml", data)).startswith("layers.lvtn: ")


# Frozen object

def test_attributes_frozen(table):
    with pytest.raises(dataclasses.FrozenInstanceError):
        table.template = {}
    with pytest.raises(dataclasses.FrozenInstanceError):
        table.height = 2.72
    with pytest.raises(dataclasses.FrozenInstanceError):
        table.kit["grid"].value = 0.001


@pytest.mark.parametrize("name, key, value", [
    ("layers", "poly", (66, 21)),
    ("devices", "nmos", "nfet_01v8"),
    ("kit", "grid", None),
    ("template", "height", 2.72),
])
def test_mappings_read_only(table, name, key, value):
    mapping = getattr(table, name)
    with pytest.raises(TypeError):
        mapping[key] = value
    with pytest.raises(TypeError):
        del mapping[key]


def test_unknown_key(table):
    with pytest.raises(AttributeError, match="no key 'metal9_width'"):
        table.metal9_width
    with pytest.raises(RuleError, match="no layer 'met9'"):
        table.layer("met9")


# Citations against the kit's decks

def test_every_cited_rule_is_in_its_deck(table):
    assert rules.check_citations(table) == []


def test_a_cited_value_off_the_deck_is_reported(tmp_path):
    table = rules.load(edited(tmp_path, "kit.licon_space.value", 0.18))
    assert rules.check_citations(table) == ["kit.licon_space: klayout has no rule licon.2 of 0.18"]


def test_a_magic_rule_under_a_wrong_name_is_reported(tmp_path):
    table = rules.load(edited(tmp_path, "kit.poly_endcap.rule", "poly.9"))
    assert rules.check_citations(table) == ["kit.poly_endcap: magic has no rule poly.9 of 0.13"]


def test_an_area_rule_is_read_in_square_nanometres(tmp_path):
    table = rules.load(edited(tmp_path, "kit.tap_area.value", 0.0702))
    assert rules.check_citations(table) == ["kit.tap_area: magic has no rule nsd.10b of 0.0702"]


def test_a_missing_deck_fails(table, tmp_path):
    decks = rules.kit_decks()
    decks["magic"] = tmp_path / "none.tech"
    with pytest.raises(RuleError, match="cannot read the magic deck"):
        rules.check_citations(table, decks)


def test_a_garbled_deck_reports_every_rule(table, tmp_path):
    garbled = tmp_path / "garbled.drc"
    garbled.write_text("poly.2 0.21\n\x00\x01 not a deck\n")
    decks = dict(rules.kit_decks(), klayout=garbled)
    problems = rules.check_citations(table, decks)
    cited = [key for key, entry in table.kit.items() if entry.deck == "klayout"]
    assert len(problems) == len(cited)


def test_pad_run_limit_by_hand(tmp_path):
    # outermost pad of a run of five: 0.46 - 0.075 - 0.135 - 0.02 * 4 / 2 = 0.21, poly.2 exactly
    assert rules.load().max_graded_run == 5
    assert "poly.2 of the next gate line" in refusal(edited(tmp_path, "template.max_graded_run", 6))
