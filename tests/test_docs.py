"""The design notes under doc/ parse as reStructuredText without a warning."""
import io

import docutils.core
import pytest

from hoybq import design

DOC = design.ROOT / "doc"
CASES = design.ROOT / "tests" / "cases"
FILES = sorted(DOC.rglob("*.rst"))


def problems(path):
    """docutils' warnings and errors on one file, each beginning PATH:LINE: (LEVEL), with any lines that it
    quotes. Every line counts, so a message without a place fails too."""
    stream = io.StringIO()
    settings = {"report_level": 2, "halt_level": 5, "warning_stream": stream, "input_encoding": "utf-8",
                "output_encoding": "unicode", "traceback": True}
    docutils.core.publish_doctree(path.read_text(encoding="utf-8"), source_path=str(path),
                                  settings_overrides=settings)
    return [line for line in stream.getvalue().splitlines() if line.strip()]


def test_every_note_and_generated_table_is_found():
    names = {path.relative_to(DOC).as_posix() for path in FILES}
    assert {"capacitors.rst", "coefficients.rst", "ota.rst", "bias.rst", "design_review.rst"} <= names
    assert any(name.startswith("generated/") for name in names)


@pytest.mark.parametrize("path", FILES, ids=[path.relative_to(DOC).as_posix() for path in FILES])
def test_note_parses_without_a_warning(path):
    found = problems(path)
    assert not found, "\n".join(found)


# the check itself
def test_a_clean_file_has_no_problem():
    # it holds an escaped bar and an INFO message (level 1), just below the warnings
    assert problems(CASES / "doc_clean.rst") == []


@pytest.mark.parametrize("case, line, pattern", [
    ("doc_substitution.rst", 3, "Undefined substitution referenced"),
    ("doc_bar_unclosed.rst", 3, "substitution_reference start-string without end-string"),
    ("doc_table_header_only.rst", 3, "no data remaining for table body"),
    ("doc_missing_include.rst", 3, "Problems with \"include\" directive"),
], ids=["substitution", "unclosed bar", "header only", "missing include"])
def test_a_broken_file_is_named_with_its_line(case, line, pattern):
    found = problems(CASES / case)
    assert found, case
    assert found[0].startswith(f"{CASES / case}:{line}: "), found[0]
    assert any(pattern in item for item in found), found
