# ============================================================================
# test_tables.py : table reader on good and broken files
# ============================================================================

import pytest

from chainsizer.tables import TableError, read_columns

NAMES = ["vtune_v", "cell_fF"]


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_good_table(tmp_path):
    path = write(tmp_path, "vtune_v cell_fF\n0 44.9\n1.2 138.2\n")
    assert read_columns(path, NAMES) == {"vtune_v": [0.0, 1.2], "cell_fF": [44.9, 138.2]}


@pytest.mark.parametrize("text, message", [
    ("",                                   "empty table"),
    ("vtune_v cell_fF\n",                  "no rows"),
    ("vtune_v direct_fF\n0 1\n",           "header"),
    ("vtune_v cell_fF\n0 44.9 3\n",        "3 fields"),
    ("vtune_v cell_fF\n0\n",               "1 fields"),
    ("vtune_v cell_fF\n0 nan\n",           "not finite"),
    ("vtune_v cell_fF\n0 44.9fF\n",        "not a number"),
    ("vtune_v cell_fF\n0 \n",              "1 fields"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(TableError, match=message):
        read_columns(write(tmp_path, text), NAMES)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        read_columns(tmp_path / "absent.txt", NAMES)
