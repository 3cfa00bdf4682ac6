"""The Liberty reader: groups, attributes, tables, and the files it refuses."""

from pathlib import Path

import pytest

from gistcellsynth.views import libread

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "liberty" / "side_states.lib"


def read(text: str) -> libread.Library:
    return libread.parse(text, Path("case.lib"))


def test_groups_attributes_and_tables():
    library = libread.read(CASE)
    assert library.top.name == "side_states" and library.top.get("default_max_transition") == "40"
    cell = library.cell("twoside_dff")
    assert [pin.name for pin in cell.all("pin")] == ["CK", "D", "Q"]
    arc = cell.first("pin", "Q").all("timing")[1]
    assert arc.get("when") == "!D"
    table = arc.first("cell_fall")
    assert library.values(table) == [[1, 1, 1], [1, 15, 1], [1, 1, 1]]
    assert library.index(table, 2) == [0.1, 0.2, 0.3]
    width = cell.first("pin", "CK").all("timing")[0].first("rise_constraint")
    assert library.second_index(width) is None and library.values(width) == [[100, 200, 400]]


def test_continued_lines_comments_and_a_table_of_its_own_index():
    library = read('library (x) {\n  /* a comment\n over two lines */ t ("a") {\n'
                   '    index_1 ("1, 2"); \\\n    values ("3, \\\n 4");\n  }\n}\n')
    table = library.top.first("t")
    assert library.values(table) == [[3, 4]]


@pytest.mark.parametrize("text, reason", [
    ("library (x) {\n  a : 1;\n", "case.lib:1: group library is not closed"),
    ('library (x) {\n  a : "open;\n}\n', "case.lib:2: cannot read '\"'"),
    ("library (x) {\n  /* open\n}\n", "case.lib:2: a comment is not closed"),
    ("library (x) {\n  a : ;\n}\n", "case.lib:2: a has no value"),
    ("library (x) {\n  a b;\n}\n", "case.lib:2: ':' or '\\(' expected after a"),
    ("library (x) {\n}\n}\n", "case.lib:3: text after the library group"),
    ("cell (x) {\n}\n", "not a library group"),
    ("library (x) {\n  a : 1\n}\n", "case.lib:3: ';' expected"),
])
def test_garbled_files_are_refused_with_their_line(text, reason):
    with pytest.raises(libread.LibertyReadError, match=reason):
        read(text)


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(libread.LibertyReadError, match="absent.lib: cannot read"):
        libread.read(tmp_path / "absent.lib")


@pytest.mark.parametrize("values, reason", [
    ('"1, 2", "3, 4"', None),
    ('"1, 2", "3"', "rows of 2, 1 values for a 2 x 2 index"),            # one value short
    ('"1, 2", "3, 4, 5"', "rows of 2, 3 values for a 2 x 2 index"),      # one value over
    ('"1, 2"', "rows of 2 values for a 2 x 2 index"),                   # one row short
    ('"1, 2", "3, x"', "'x' is not a number"),
    ('"1, 2", "3, nan"', "'nan' is not a finite number"),
])
def test_a_table_must_fill_its_index(values, reason):
    library = read('library (x) {\n  lu_table_template (t2) {\n    index_1 ("1, 2");\n    index_2 ("1, 2");\n  }\n'
                   f'  cell_rise (t2) {{\n    values ({values});\n  }}\n}}\n')
    table = library.top.first("cell_rise")
    if reason is None:
        assert library.values(table) == [[1, 2], [3, 4]]
    else:
        with pytest.raises(libread.LibertyReadError, match=reason):
            library.values(table)


def test_values_or_an_index_written_as_a_simple_attribute_is_refused():
    library = read('library (x) {\n  t (none) {\n    index_1 : "1, 2";\n    values ("1, 2");\n  }\n'
                   '  u (none) {\n    index_1 ("1, 2");\n    values : "1, 2";\n  }\n}\n')
    with pytest.raises(libread.LibertyReadError, match="case.lib:2: index_1 of t is not a quoted list"):
        library.values(library.top.first("t"))
    with pytest.raises(libread.LibertyReadError, match="case.lib:6: u: values is not a list of quoted rows"):
        library.values(library.top.first("u"))


def test_a_table_without_values_or_template_is_refused():
    library = read('library (x) {\n  cell_rise (none) {\n    values ("1");\n  }\n  cell_fall (none) {\n  }\n}\n')
    with pytest.raises(libread.LibertyReadError, match="case.lib:2: cell_rise names no template 'none'"):
        library.values(library.top.first("cell_rise"))
    with pytest.raises(libread.LibertyReadError, match="case.lib:5: cell_fall has no values"):
        library.values(library.top.first("cell_fall"))
