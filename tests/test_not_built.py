"""Parts of the request and of its open issues that are not built yet, each recorded as a
failing gate so that it stands on the one list (spec/unmet.toml) until it is built: when one
is built, its own check replaces its entry here (and its row leaves the list).

Each entry names what is missing; nothing here measures a circuit.
"""
import pytest

from shiver import figures, unmet

NOT_BUILT = [
    # (rival, row, scope, what is missing)
    ("C", "tune_tl", "block post", "the loop and the extracted block in one transient (tt from the worst initial "
                                   "code; mos_ss 1.08 V 27 C): settles, then holds"),
    ("C", "rows_settled", "27 corners post", "supply, core current, bit rate and start-up of the extracted block "
                                             "at each corner's settled code, and the dice's current at tt/ss"),
    ("C", "skewed_corners", "mos_sf mos_fs post", "the extracted block at mos_sf and mos_fs x the four supply/"
                                                  "temperature extremes, its trim range and the loop settling them"),
    ("C", "fault_wide_stage", "fault block post", "one ring stage 4x wide on the extracted block (a patch on a copy): "
                                                  "the count leaves the window with the loop frozen, and the loop "
                                                  "pulls it back or flags"),
    ("C", "datasheet_block", "datasheet post", "C's datasheet column from the extracted block with the loop"),
    ("C", "sky130_port", "port sky130A", "the one-core port to SKY130 1.8 V (the request's next release)"),
]


@pytest.mark.parametrize("rival,row,scope,what", NOT_BUILT, ids=[f"{r} {w} {s}" for r, w, s, _ in NOT_BUILT])
def test_not_built_yet_is_listed(rival, row, scope, what):
    rec = figures.record(rival, row, "all", 0, "tests/test_not_built.py", scope=scope, passed=False,
                         limit="built and checked", measured=f"not built: {what}")
    unmet.hold(rec)
