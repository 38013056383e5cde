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
        recs = figures.load()
        from shiver import spec
        rows = [r for r, v in spec.load().items() if v["kind"] != "report"]
        for block in sorted({r["block"] for r in recs}):
            have = {r["row"] for r in recs if r["block"] == block}
            miss = [r for r in rows if r not in have and not (r.startswith("rival_") and not r.startswith(f"rival_{block.lower()}"))]
            if miss:
                terminalreporter.write_line(f"{block}: rows not measured in this CI run: {', '.join(miss)}")
