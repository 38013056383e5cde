"""The planted fault 'noise / 10' as patches on copies (tests/noise_fault.py,
tests/faults/noise_tenth.patch, noise_white_tenth.patch, shiver.faultpatch): the committed
patches are the tables as committed with every noise figure x 0.1; applied to copies they
change those figures and nothing else; the product tables stay untouched; a patch that does
not apply whole, or is missing, fails."""
import shutil

import pytest

import noise_fault
from shiver import bitgen, faultpatch, paths

NOISE = {"kappa", "zeta", "kappa_sep", "mean_count"}


@pytest.mark.parametrize("white", [False, True])
def test_committed_patch_is_the_tables_now(white):
    assert noise_fault._read(noise_fault.PATCHES[white]) == noise_fault.patch_text(white), \
        "stale: python tests/noise_fault.py --write"
    assert noise_fault.PATCHES[white].read_text().startswith("DELIBERATE TEST BUG")


@pytest.mark.parametrize("white", [False, True])
def test_copies_change_the_noise_figures_only(tmp_path, white):
    before = {t.name: t.read_text() for t in noise_fault.TABLES}
    got = noise_fault.copies(tmp_path, white)
    assert {t.name: t.read_text() for t in noise_fault.TABLES} == before      # product untouched
    for t, c in zip(noise_fault.TABLES, got):
        for a, b in zip(paths.csv_rows(t), paths.csv_rows(c), strict=True):
            diff = {k for k in a if a[k] != b[k]}
            assert diff and diff <= NOISE - ({"zeta"} if white else set()), (t.name, diff)
            k = "kappa_sep" if (a.get("plant") or "").strip() else "kappa"
            assert float(b[k]) == pytest.approx(0.1 * float(a[k]), rel=1e-12)
            if not white and float(a["zeta"]):
                assert float(b["zeta"]) == pytest.approx(0.1 * float(a["zeta"]), rel=1e-12)


def test_scaled_by_one_is_the_row():
    """scaled(r, 1) leaves every figure a generator reads as it is (C's mean count to 1e-9)."""
    for t in noise_fault.TABLES:
        for r in paths.csv_rows(t):
            s = noise_fault.scaled(r, 1.0)
            for k in NOISE & set(r):
                assert float(s[k]) == pytest.approx(float(r[k]), rel=1e-9), (t.name, k)


def test_a_patch_that_does_not_apply_fails(tmp_path):
    bad = tmp_path / "bad.patch"
    text = noise_fault._read(noise_fault.PATCHES[False])
    first = next(ln for ln in text.splitlines() if ln.startswith("-A,"))
    bad.write_text(text.replace(first, first.replace("-A,", "-A,x", 1)), newline="")
    with pytest.raises(paths.ShiverError, match="does not apply"):
        faultpatch.copy_patched(bad, noise_fault.TABLES, tmp_path / "c")
    with pytest.raises(paths.ShiverError):
        faultpatch.copy_patched(tmp_path / "none.patch", noise_fault.TABLES, tmp_path / "d")


def test_tables_cover_every_generator_table():
    assert [t.name for t in noise_fault.TABLES] == list(bitgen.EXTRACTED) + [bitgen.NOMINAL_CSV.name]
    assert shutil.which("patch"), "no patch: `make test` installs it"
