"""The project's reStructuredText documents parse cleanly; the review tables keep their four columns."""
import re
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

ROOT = Path(__file__).resolve().parent.parent
REVIEW = ROOT / "doc" / "design_review.rst"
SEVERITIES = ("Blocks a row", "Degrades a margin", "Process only")


def parse(text: str):
    return docutils.core.publish_doctree(
        text, settings_overrides={"halt_level": 2, "report_level": 2, "warning_stream": False})


def tables(tree):
    return [[[entry.astext() for entry in row.findall(docutils.nodes.entry)]
             for row in table.findall(docutils.nodes.row)]
            for table in tree.findall(docutils.nodes.table)]


@pytest.mark.parametrize("path", sorted((ROOT / "doc").rglob("*.rst")), ids=lambda p: p.name)
def test_document_parses_without_a_warning(path):
    parse(path.read_text())


def test_review_tables_have_four_columns_and_every_finding():
    found = tables(parse(REVIEW.read_text()))
    expected = [[f"DR{n}" for n in range(1, 11)] + ["Second review, case 1", "Issue 40"], [f"L{n}" for n in range(1, 6)],
                [f"S{n}" for n in range(7)], [f"V{n}" for n in range(1, 12)], [f"C{n}" for n in range(1, 19)],
                [f"R{n}" for n in range(1, 11)], ["CR3", "CR6"] + [f"B{n}" for n in range(1, 7)],
                ["CR1", "CR2", "CR4", "CR5", "CR7", "CR9"], [f"P{n}" for n in range(1, 9)]]
    assert len(found) == len(expected)
    for rows, ids in zip(found, expected):
        header, body = rows[0], rows[1:]
        assert header == ["Failing case", "Severity", "Fix, or reason for none", "Covered by"]
        assert [re.match(r"(DR\d+|CR\d+|L\d+|S\d+|V\d+|C\d+|R\d+|B\d+|P\d+|Second review, case 1|Issue 40)\.", row[0]).group(1) for row in body] == ids
        for row in body:
            assert len(row) == 4 and all(cell.strip() for cell in row), row[0]
            assert row[1].startswith(SEVERITIES), row


def test_review_table_with_a_broken_row_fails():
    text = REVIEW.read_text().replace("   * - **DR5.** ", "   * - an extra cell\n     - **DR5.** ", 1)
    assert text != REVIEW.read_text()
    with pytest.raises(docutils.utils.SystemMessage):
        parse(text)
