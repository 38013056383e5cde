"""The gate '<rival> pex_names netlist post', recorded by each core's post-layout tests on
its own kpex extraction (tests/test_rival_{a,b}_postlayout.py, test_rival_c_block_pex.py)."""
from pathlib import Path

from shiver import figures, signoff, unmet


def record_clashes(rival: str, kpex: Path, top: str):
    """The gate '<rival> pex_names netlist post': no net of the extraction named as a kit cell's
    internal net (signoff.pex_clashes); a clash is a miss unless listed in spec/unmet.toml."""
    bad = signoff.pex_clashes(Path(kpex).read_text(), top)
    rec = figures.record(rival, "pex_names", "netlist", len(bad), str(kpex), scope="netlist post", passed=not bad,
                         limit="no extracted net named as a kit cell's internal net",
                         measured=f"{len(bad)} nets" + (f" ({', '.join(bad)})" if bad else ""))
    print(rec["key"], rec["measured"])
    unmet.hold(rec)
