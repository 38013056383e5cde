"""Session hooks (shiver/pytest_plugin.py): figure records cleared at the
start; at the end the spec rows measured, then the list of figures not yet met
(spec/unmet.toml); the run fails when a figure misses without a list row, or a
listed figure is met."""
from shiver.pytest_plugin import (pytest_addoption, pytest_sessionfinish,  # noqa: F401
                                  pytest_sessionstart, pytest_terminal_summary)

import pytest


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    """One xdist worker per module fixture: every test that uses a
    module-scoped fixture of its own module goes to that module's group
    (`make test` runs --dist loadgroup), so an expensive module fixture (a
    corner table, a set of races, an extraction) is built once, not once per
    worker that happens to draw one of its tests.  Other tests spread freely.
    Runs before xdist's own hook, which reads the mark."""
    for it in items:
        info = getattr(it, "_fixtureinfo", None)
        if info is None:
            continue
        if any(fd.scope == "module" and fd.baseid.split("::")[0] == it.nodeid.split("::")[0]
               for fds in info.name2fixturedefs.values() for fd in fds):
            it.add_marker(pytest.mark.xdist_group(it.module.__name__))
