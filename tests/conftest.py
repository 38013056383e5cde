"""Session hooks: clear the measured-figure records at the start, print every
spec row measured in this run at the end (limit, brief figure, measured,
margin, PASS/FAIL)."""
import os

from shiver import figures


def pytest_sessionstart(session):
    if not os.environ.get("PYTEST_XDIST_WORKER"):
        figures.clear()


def pytest_terminal_summary(terminalreporter):
    txt, fails = figures.table()
    if txt:
        terminalreporter.section("specification rows measured in this run")
        terminalreporter.write_line(txt)
        terminalreporter.write_line(f"{fails} row(s) FAIL")
        for line in figures.missing_text(figures.load()):
            terminalreporter.write_line(line)
