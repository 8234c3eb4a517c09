from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

TABLE = Path(__file__).parent.parent / "doc" / "design_review.rst"
COLUMNS = ["id", "failing case", "severity", "fix or reason for none", "test or run", "status"]
IDS = ([f"DR{n}" for n in range(1, 12)] + [f"R{n}" for n in range(1, 5)] + [f"W{n}" for n in range(1, 6)]
       + [f"L{n}" for n in range(1, 6)])

# The review of the wake-up revision gave these severities itself.
WAKE_UP_REVIEW = {"W1": "serious", "W2": "serious", "W3": "serious", "W4": "serious", "W5": "minor"}


def rows(path=TABLE):
    # A warning from docutils is an error here, so a broken table cannot be read as a short one.
    document = docutils.core.publish_doctree(
        path.read_text(), source_path=str(path),
        settings_overrides={"halt_level": 2, "report_level": 2, "warning_stream": False})
    tables = []
    for table in document.findall(docutils.nodes.table):
        cells = [[entry.astext() for entry in row.findall(docutils.nodes.entry)]
                 for row in table.findall(docutils.nodes.row)]
        tables.append(cells)
    return tables


def test_every_table_has_the_six_columns():
    tables = rows()
    assert len(tables) == 4
    for table in tables:
        assert table[0] == COLUMNS
        assert all(len(row) == len(COLUMNS) for row in table)


def test_every_review_row_stands_once():
    ids = [row[0] for table in rows() for row in table[1:]]
    assert ids == IDS


def test_severity_is_serious_or_minor():
    table = {row[0]: row for table in rows() for row in table[1:]}
    assert {row[2] for row in table.values()} <= {"serious", "minor"}
    for finding, severity in WAKE_UP_REVIEW.items():
        assert table[finding][2] == severity


@pytest.mark.parametrize("column", [3, 4, 5])
def test_no_row_leaves_a_column_empty(column):
    assert all(row[column].strip() for table in rows() for row in table[1:])


def test_a_row_with_a_cell_missing_fails(tmp_path):
    broken = tmp_path / "design_review.rst"
    broken.write_text(".. list-table::\n   :header-rows: 1\n\n   * - id\n     - severity\n   * - DR1\n")
    with pytest.raises(docutils.utils.SystemMessage, match="uniform two-level bullet list"):
        rows(broken)
