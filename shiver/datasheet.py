"""Datasheet: the spec table, every measured figure on record (build/figures,
written by the benches of `make all`), the milestone-1 predictions and the
rivals' reports, in reports/datasheet.md."""
from __future__ import annotations

from . import figures, paths, spec


def main():
    txt, fails = figures.table()
    rep = sorted(p.name for p in paths.REPORTS.glob("*.md") if p.name != "datasheet.md")
    out = ["# shiver-rings datasheet", "",
           "## Specification (spec/spec.toml)", "", "```", spec.table(), "```", "",
           "## Measured figures against the specification", "",
           "Every line: block, row, corner, limit, the brief's figure, measured value, "
           "margin, PASS/FAIL, and the bench it came from.", "", "```",
           txt or "(no figures recorded: run `make all`)", "```",
           f"\n{fails} row(s) FAIL.\n", "## Reports", ""]
    out += [f"- [{r}]({r})" for r in rep]
    (paths.REPORTS / "datasheet.md").write_text("\n".join(out) + "\n")
    print(f"reports/datasheet.md written ({fails} FAIL rows)")


if __name__ == "__main__":
    main()
