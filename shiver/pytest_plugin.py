"""pytest hooks of the shiver suite (imported by tests/conftest.py): clear the
figure records at the start; at the end print the spec rows measured in this
run, then the list of figures not yet met (spec/unmet.toml), and fail the run
when a figure misses without a list row or a listed figure is met
(shiver.unmet.violations).  `--whole-suite` (make test): a listed row no test
measured, or a required figure with no record, fails too."""
import os

import pytest

from shiver import figures, unmet


def pytest_addoption(parser):
    parser.addoption("--whole-suite", action="store_true",
                     help="the whole suite runs: stale list rows and unmeasured required figures fail")


def _controller() -> bool:
    return not os.environ.get("PYTEST_XDIST_WORKER")


def pytest_sessionstart(session):
    if _controller():
        figures.clear()


@pytest.hookimpl(trylast=True)
def pytest_sessionfinish(session, exitstatus):
    """Once, on the controller after every worker is done: the run's records
    against the list (kept on the config for the summary)."""
    if not _controller():
        return
    recs, listed = figures.load(), unmet.load()
    bad = unmet.violations(recs, listed, figures.missing_keys(recs), session.config.getoption("--whole-suite"))
    session.config._shiver_unmet = recs, listed, bad
    if bad and exitstatus in (0, 1):
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter, config):
    if not hasattr(config, "_shiver_unmet"):      # the session ended before its finish hook
        return
    recs, listed, bad = config._shiver_unmet
    txt, fails = figures.table(recs)
    w = terminalreporter.write_line
    terminalreporter.section("specification rows measured in this run")
    if txt:
        w(txt)
    w(f"{fails} figure(s) FAIL")
    for line in figures.missing_text(recs):
        w(line)
    terminalreporter.section(f"figures not yet met ({unmet.path().name}): {len(listed)} row(s)")
    w(unmet.table(recs, listed))
    if bad:
        terminalreporter.section(f"CI FAILS: {len(bad)} figure(s) inconsistent with {unmet.path().name}")
        for line in bad:
            w(line)
    else:
        w(f"every figure of this run passes or is listed in {unmet.path().name}; no listed figure is met")
