# Design review table

import re
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "design_review.rst"
PENDING = ROOT / "signoff" / "pending"

# Findings of the plan's review and of its second review
FINDINGS = [f"O{n}" for n in range(1, 6)] + [f"L{n}" for n in range(1, 6)] \
    + [f"B{n}" for n in range(1, 6)] + [f"S{n}" for n in range(1, 4)] + [f"T{n}" for n in range(1, 5)] \
    + [f"U{n}" for n in range(1, 6)] + [f"V{n}" for n in range(1, 6)] + [f"W{n}" for n in range(1, 6)]
COLUMNS = ["ID", "Severity", "Failing case", "Fix, or reason for none", "Test or run that covers it"]
PENDING_KEY = re.compile(r"``((?:nauta_ota|ilistack):[\w:*]+)``")
RUNS_TITLE = "Runs behind the figures"
RUN_COLUMNS = ["Report", "Command", "Date", "Commit"]
RUN_COMMIT = re.compile(r"\bcommit ([0-9a-f]{7,})\b")


def rows(text, title="Findings and what covers them"):
    """Return the rows of the titled table in a reStructuredText text, as lists of cell texts."""
    settings = {"report_level": docutils.utils.Reporter.SEVERE_LEVEL + 1,
                "halt_level": docutils.utils.Reporter.WARNING_LEVEL}
    try:
        tree = docutils.core.publish_doctree(text, settings_overrides=settings)
    except docutils.utils.SystemMessage as error:
        raise ValueError(f"the table does not parse: {error}") from None
    tables = [table for table in tree.findall(docutils.nodes.table)
              if any(node.astext() == title for node in table.findall(docutils.nodes.title))]
    if len(tables) != 1:
        raise ValueError(f"expected one table titled {title!r}, found {len(tables)}")
    found = []
    for row in tables[0].findall(docutils.nodes.row):
        found.append([" ".join(entry.astext().split()) for entry in row.findall(docutils.nodes.entry)])
    return found


def check_runs(text, root=ROOT):
    """Raise ValueError unless every study report is listed once with the command, date and commit it names."""
    table = rows(text, RUNS_TITLE)
    if not table or table[0] != RUN_COLUMNS:
        raise ValueError(f"runs header is {table[0] if table else None}, expected {RUN_COLUMNS}")
    listed = [row[0] for row in table[1:]]
    reports = sorted(str(path.relative_to(root)) for path in (root / "study").glob("*.md"))
    if sorted(listed) != reports:
        raise ValueError(f"runs table lists {sorted(listed)}, the study reports are {reports}")
    for report, command, date, commit in table[1:]:
        words = " ".join((root / report).read_text().split())
        first = RUN_COMMIT.search(words)
        if command not in words or date not in words or not first or first.group(1) != commit:
            named = first.group(1) if first else "no commit"
            raise ValueError(f"{report}: the runs table gives {command!r} on {date} at {commit}, "
                             f"and the report names {named}")
    return table[1:]


def pending_keys():
    keys = set()
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def check_table(text):
    """Raise ValueError unless the table holds one full row per finding, in order."""
    table = rows(text)
    if not table or table[0] != COLUMNS:
        raise ValueError(f"header is {table[0] if table else None}, expected {COLUMNS}")
    body = table[1:]
    ids = [row[0] for row in body]
    if ids != FINDINGS:
        raise ValueError(f"rows are {ids}, expected {FINDINGS}")
    for row in body:
        if len(row) != len(COLUMNS) or not all(row):
            raise ValueError(f"row {row[0]} has an empty or missing cell")
        if row[1] not in ("high", "medium"):
            raise ValueError(f"row {row[0]} has severity {row[1]!r}")
    return body


def test_table_has_one_full_row_per_finding():
    print(f"reading {TABLE.relative_to(ROOT)}")
    body = check_table(TABLE.read_text())
    print(f"  {len(body)} rows: {', '.join(row[0] for row in body)}")


def test_every_open_item_named_is_on_the_pending_list():
    keys = pending_keys()
    named = set(PENDING_KEY.findall(TABLE.read_text()))
    print(f"  {len(named)} pending keys named in the table")
    assert named
    assert not named - keys, f"not on signoff/pending: {sorted(named - keys)}"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("   * - S3\n", "   * - S4\n"), "rows are"),
    (lambda text: text.replace("   * - B5\n     - medium\n", "   * - B5\n     - low\n"), "severity"),
    (lambda text: text.replace("     - Covered. ``signoff run", "     -\n     - Covered. ``signoff run"), "parse"),
    (lambda text: re.sub(r"     - Covered\. ``signoff run.*?(?=   \* - L4)", "     -\n", text, flags=re.S),
     "row L3"),
    (lambda text: text.replace("   * - L2\n", "   * - L1\n", 1), "rows are"),
    (lambda text: text.replace(".. list-table::", ".. nokit-table::"), "parse"),
    (lambda text: "", "one table titled"),
], ids=["renamed", "severity", "extra cell", "empty cell", "duplicate", "garbled", "empty"])
def test_broken_tables_fail(change, message):
    text = change(TABLE.read_text())
    print(f"  expecting '{message}'")
    with pytest.raises(ValueError, match=message):
        check_table(text)


def test_runs_table_matches_each_report():
    print(f"reading the runs table of {TABLE.relative_to(ROOT)}")
    listed = check_runs(TABLE.read_text())
    for report, command, date, commit in listed:
        print(f"  {report}: {command} on {date} at {commit}")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("     - fb073af\n", "     - fb073ae\n"), "names fb073af"),
    (lambda text: text.replace("     - ``python3 study/bias_range.py``\n", "     - ``python3 study/nokit.py``\n"),
     "study/bias_range.md"),
    (lambda text: re.sub(r"   \* - ``study/review_cases.md``\n(     - .*\n){3}", "", text), "lists"),
    (lambda text: text.replace("Runs behind the figures", "Runs"), "titled"),
], ids=["commit", "command", "missing report", "garbled title"])
def test_wrong_runs_table_fails(change, message):
    text = change(TABLE.read_text())
    print(f"  expecting '{message}'")
    with pytest.raises(ValueError, match=message):
        check_runs(text)


def test_report_without_its_commit_fails(tmp_path):
    print("  a report that names no commit")
    (tmp_path / "study").mkdir()
    for report in (ROOT / "study").glob("*.md"):
        text = report.read_text()
        if report.name == "equations.md":
            text = RUN_COMMIT.sub("commit unknown", text)
        (tmp_path / "study" / report.name).write_text(text)
    with pytest.raises(ValueError, match="study/equations.md.*no commit"):
        check_runs(TABLE.read_text(), tmp_path)


def test_no_file_names_the_old_documents_folder():
    names = ["README.md", "Makefile", ".ci/run"]
    for name in names:
        text = (ROOT / name).read_text()
        assert "docs/" not in text, f"{name} names docs/"
    assert not (ROOT / "docs").exists()
