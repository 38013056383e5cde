"""The gate '<rival> pex_names netlist post', recorded by each core's post-layout tests on
its own kpex extraction (tests/test_rival_{a,b}_postlayout.py, test_rival_c_block_pex.py)."""
from pathlib import Path

from shiver import figures, pex_check, signoff, unmet


def record_clashes(rival: str, kpex: Path, top: str):
    """The gate '<rival> pex_names netlist post': no net of the extraction named as a kit cell's
    internal net (pex_check.clashes); a clash is a miss unless listed in spec/unmet.toml."""
    bad = pex_check.clashes(Path(kpex).read_text(), top)
    rec = figures.record(rival, "pex_names", "netlist", len(bad), str(kpex), scope="netlist post", passed=not bad,
                         limit="no extracted net named as a kit cell's internal net",
                         measured=f"{len(bad)} nets" + (f" ({', '.join(bad)})" if bad else ""))
    print(rec["key"], rec["measured"])
    unmet.hold(rec)


def record_r(rival: str, kpex: Path, top: str):
    """The gate '<rival> pex_r netlist post': the extraction the post-layout figures are
    simulated on carries resistance as well as capacitance (issue 29: R moves C's drift by
    ~1 ps/lap at tt, reports/extraction.md); a netlist without resistors is a miss unless
    listed in spec/unmet.toml."""
    from shiver import netpair
    f = netpair.flatten(Path(kpex).read_text(), top)
    rec = figures.record(rival, "pex_r", "netlist", len(f["res"]), str(kpex), scope="netlist post",
                         passed=bool(f["res"]), limit="the post-layout netlist carries R as well as C",
                         measured=f"{len(f['res'])} resistors, {len(f['caps'])} capacitors")
    print(rec["key"], rec["measured"])
    unmet.hold(rec)


def kpex_command(monkeypatch, tmp_path) -> list[str]:
    """The command signoff.pex would run (kpex itself is not run: its runner is replaced by
    one that records the command and fails)."""
    import pytest
    from types import SimpleNamespace
    cmds = []
    monkeypatch.setattr(signoff, "kpex_installed", lambda: True)
    monkeypatch.setattr(signoff, "_run", lambda cmd, *a, **k: cmds.append([str(x) for x in cmd])
                        or SimpleNamespace(returncode=1, stdout="", stderr=""))
    with pytest.raises(RuntimeError):
        signoff.pex(tmp_path / "x.gds", "x", tmp_path / "pex")
    return cmds[0]
