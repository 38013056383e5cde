"""Session hooks (shiver/pytest_plugin.py): figure records cleared at the
start; at the end the spec rows measured, then the list of figures not yet met
(spec/unmet.toml); the run fails when a figure misses without a list row, or a
listed figure is met."""
from shiver.pytest_plugin import (pytest_addoption, pytest_sessionfinish,  # noqa: F401
                                  pytest_sessionstart, pytest_terminal_summary)
