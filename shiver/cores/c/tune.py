"""Rival C's on-die tuning loop (issue 18): blocks/rival_c_tune/rival_c_tune.v, and the loop
closed around the trimmed core's characterised plant (shiver.cores.c.trim).

- `synth()`: yosys (read_verilog, synth, dfflibmap + abc on the kit's sg13g2 typ
  Liberty) -> the gate-level netlist blocks/rival_c_tune/rival_c_tune_gl.v, its
  SPICE subcircuit rival_c_tune.spice (kit stdcells by reference, pins in the
  order of the kit's SPICE subckts) and the cell count and area (Liberty areas).
- `Loop`: the same loop in Python (a second model of the RTL, bit for bit).
- `gate_sim()`: the gate-level netlist with the kit's Verilog cell models in
  iverilog against a plant table: race r answers the code the loop holds with
  count[r][code] (a timeout as 256) and dir[r][code] (1: positive drift), so the
  plant follows the loop (closed loop) and may change from race to race (a
  temperature ramp, fresh noise draws).
- `close()`: the loop from reset around one corner's and die's plant (trim.Plant);
  `settled_codes()`: the code it settles on for every characterised plant;
  `settled_races()` (`--settled`): a race of every corner and die at that code.
The report over every plant and the temperature ramps: shiver.cores.c.tune_report.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ... import paths, spice
from . import trim

BLOCK = paths.BLOCKS / "rival_c_tune"
RTL = BLOCK / "rival_c_tune.v"
GL = BLOCK / "rival_c_tune_gl.v"
SPICE = BLOCK / "rival_c_tune.spice"
STD = paths.KIT / "libs.ref" / "sg13g2_stdcell"
LIB = STD / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS_V = (STD / "verilog" / "sg13g2_udp.v", STD / "verilog" / "sg13g2_stdcell.v")
K = 1            # vote flops: the code steps on an out-of-window race only after K such races in a row
NB = 5           # trim code bits
LO, HI = 40, 160  # a count < LO votes "too fast", >= HI "too slow" (the spec window; 160 itself is slow)
TIMEOUT = 256    # the core's 256-lap timeout (OVF)


# abc's default script for a Liberty (fraig, scorr, dc2, dch, &nf) with &nf's area-oriented
# mapping (-p) and more area-recovery rounds: the smallest of the scripts tried (notes.md)
ABC_AREA = "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;strash;&get,-n;&dch,-f;&nf,-p,-R,1000;&put"


def synth(k: int = K, nb: int = NB, out: Path = BLOCK) -> dict:
    """yosys -> gate-level Verilog and SPICE views in `out`; {cells: {name: n}, area, n_cells}."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gl, stat = out / GL.name, paths.BUILD / "tune" / "stat.txt"
    stat.parent.mkdir(parents=True, exist_ok=True)
    script = (f"read_verilog {RTL}; chparam -set K {k} -set NB {nb} rival_c_tune; "
              "synth -top rival_c_tune -flatten; "
              f"dfflibmap -liberty {LIB}; abc -liberty {LIB} -script {ABC_AREA}; opt_clean -purge; "
              f"tee -q -o {stat} stat -liberty {LIB}; write_verilog -noattr -noexpr {gl}")
    p = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise RuntimeError(f"yosys failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    cells = {m.group(2): int(m.group(1)) for m in
             re.finditer(r"^\s+(\d+)\s+[\d.]+\s+(sg13g2_\w+)\s*$", stat.read_text(), re.M)}
    area = float(re.search(r"Chip area for module .*?: ([\d.]+)", stat.read_text()).group(1))
    (out / SPICE.name).write_text(gl_spice(gl.read_text(), k, nb))
    return dict(cells=cells, n_cells=sum(cells.values()), area_um2=area, k=k, nb=nb)


def kit_pins() -> dict:
    """{cell: [pin, ...]} in the kit SPICE subckt order."""
    text = (STD / "spice" / "sg13g2_stdcell.spice").read_text()
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt (sg13g2_\w+) (.*)$", text, re.M | re.I)}


def _net(s: str) -> str:
    """A yosys net expression as a SPICE node name: \\a[3] -> a_3, 1'h0 -> VSS."""
    s = s.strip()
    if s in ("1'h0", "1'b0"):
        return "VSS"
    if s in ("1'h1", "1'b1"):
        return "VDD"
    return re.sub(r"\[(\d+)\]", r"_\1", s.lstrip("\\")).replace(".", "_")


def gl_spice(gl: str, k: int = K, nb: int = NB) -> str:
    """The gate-level netlist as a SPICE subcircuit of kit stdcells (by reference)."""
    pins = kit_pins()
    ports = ["SMP", "RESET_B", "FREEZE", *[f"Q_{i}" for i in range(8)], "OVF", "DIR",
             *[f"TRIM_{i}" for i in range(nb)], "LOCK", "FLAG", "VDD", "VSS"]
    lines = [f"* rival C tuning loop (issue 18): yosys netlist of blocks/rival_c_tune/rival_c_tune.v, "
             f"K={k}, NB={nb}; shiver.cores.c.tune.synth writes this file",
             "* stdcells by reference: .include sg13g2_stdcell.spice in the bench",
             f".subckt rival_c_tune {' '.join(ports)}"]
    body = gl.split(");", 1)[1]
    alias = {}
    for m in re.finditer(r"assign (\S+) = (\S+);", body):
        alias[_net(m.group(1))] = _net(m.group(2))
    for m in re.finditer(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", body, re.M | re.S):
        cell, inst, conns = m.groups()
        c = dict((a, _net(b)) for a, b in re.findall(r"\.(\w+)\(([^()]*)\)", conns))
        c.update(VDD="VDD", VSS="VSS")
        nodes = [c.get(p, "") for p in pins[cell]]
        assert all(nodes), (cell, inst, c)
        lines.append(f"X{_net(inst).replace('$', '_')} {' '.join(nodes)} {cell}")
    used = set(ports) | {n for ln in lines[3:] for n in ln.split()[1:-1]}
    for a, b in alias.items():   # an output driven by an assign: a 0-ohm short is not for SPICE
        if a not in used:        # a net no cell and no port uses (an internal bus yosys also names as a port's bits): no node
            continue
        if ":" in a + b:
            raise RuntimeError(f"gl_spice: a bus slice in an assign that a cell uses: {a} = {b}")
        lines.append(f"R_{a} {a} {b} 1m")
    lines.append(".ends rival_c_tune")
    return "\n".join(lines) + "\n"


@dataclass
class Loop:
    """The RTL's loop in Python: an NB-bit saturating up/down code stepped on an out-of-window
    race when the K races before it were out of the window too (K = 0 or 1: the vote flop
    `vote`); LOCK and FLAG of the race held (gates, no flops)."""
    k: int = K
    nb: int = NB
    code: int = -1
    vote: int = 0        # the last race was out of the window (the RTL's v; K = 1)
    lock: int = 0        # of the last race stepped: its count in the window
    flag: int = 0        # of the last race stepped: the code at an end, the race pushing outward
    freeze: bool = False

    def __post_init__(self):
        assert self.k in (0, 1), "the RTL has at most one vote flop"
        if self.code < 0:    # reset: mid code
            self.code = 1 << (self.nb - 1)

    @property
    def state(self) -> tuple[int, int]:
        """(code, vote): the flops."""
        return self.code, self.vote if self.k else 0

    def step(self, count: int, pos: bool = False) -> int:
        """One race with this count (>= 256: a timeout) and side (pos: drift > 0, DIR 1):
        LOCK and FLAG as SMP samples them, then the flops; returns the code for the next race."""
        top, ovf = (1 << self.nb) - 1, count >= TIMEOUT
        slow, fast = not ovf and count >= HI, not ovf and count < LO
        inc = (fast and not pos) or (slow and pos)
        vote = ovf or slow or fast
        end = self.code == (top if inc else 0)
        self.lock, self.flag = int(not vote), int(vote and end)
        if not self.freeze and vote and not end and (self.vote or not self.k):
            self.code += 1 if inc else -1
        self.vote = int(vote)
        return self.code


def run_model(table: np.ndarray, pos: np.ndarray | None = None, loop: Loop | None = None) -> np.ndarray:
    """Closed loop in Python on table[race, code] (count, >= 256 = timeout) and
    pos[race, code] (drift > 0): rows (code of the race, count, its LOCK, its FLAG) per race."""
    lp = loop or Loop()
    pos = np.zeros(table.shape, dtype=bool) if pos is None else pos
    out = []
    for row, prow in zip(table, pos):
        c = lp.code
        n = int(row[c])
        lp.step(n, bool(prow[c]))
        out.append((c, min(n, TIMEOUT), lp.lock, lp.flag))
    return np.array(out, dtype=int)


TB = """`timescale 1ns/1ps
module tb;
  reg smp = 0, rb = 0, frz = {freeze}; reg [9:0] mem [0:{n_mem}]; reg [9:0] c; reg [{nbm}:0] c0;
  wire [{nbm}:0] trim; wire lock, flag;
  rival_c_tune dut(.SMP(smp), .RESET_B(rb), .FREEZE(frz), .Q(c[7:0]), .OVF(c[8]), .DIR(c[9]),
                   .TRIM(trim), .LOCK(lock), .FLAG(flag));
  integer r;
  initial begin
    $readmemh("{mem}", mem);
    #5 rb = 1;
    for (r = 0; r < {n_races}; r = r + 1) begin
      c0 = trim; c = mem[r * {n_codes} + trim];
      #10 $display("race %0d code %0d count %0d lock %0d flag %0d", r, c0, c[8:0], lock, flag);
      smp = 1;
      #10 smp = 0;
    end
    $finish;
  end
endmodule
"""


def gate_sim(table: np.ndarray, run_dir: Path, pos: np.ndarray | None = None, gl: Path = GL,
             freeze: bool = False, nb: int = NB) -> np.ndarray:
    """The gate-level netlist (iverilog, the kit's cell models, specify blocks off)
    closed around table[race, code] and pos[race, code]; rows as run_model()."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    n_races, n_codes = table.shape
    assert n_codes == 1 << nb
    assert table.min() >= 0, "a count is not negative"
    mem = run_dir / "plant.hex"
    pos = np.zeros(table.shape, dtype=bool) if pos is None else pos
    mem.write_text("\n".join(f"{min(int(x), 256) | (int(p) << 9):03x}"
                             for x, p in zip(table.reshape(-1), pos.reshape(-1))) + "\n")
    tb = run_dir / "tb.v"
    tb.write_text(TB.format(freeze=int(freeze), n_mem=table.size - 1, nbm=nb - 1, mem=mem, n_races=n_races,
                            n_codes=n_codes))
    exe = run_dir / "tb.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(exe), str(tb), str(gl), *map(str, CELLS_V)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    err = [ln for ln in p.stderr.splitlines() if "sorry: ifnone" not in ln]
    if p.returncode != 0 or err:
        raise RuntimeError("iverilog failed:\n" + "\n".join(err[-30:]))
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=run_dir, stdin=subprocess.DEVNULL)
    rows = [tuple(map(int, m.groups())) for m in
            re.finditer(r"race \d+ code (\d+) count (\d+) lock (\d+) flag (\d+)", p.stdout)]
    if len(rows) != n_races:
        raise RuntimeError(f"vvp gave {len(rows)} of {n_races} races:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    return np.array(rows, dtype=int)


# ---------------------------------------------------------------- closed loop against the trim plant
SPREAD = 0.2     # race-to-race count sd / mean in the settling runs: the largest measured on the
                 # untrimmed core's noisy races (ff: sd 23.8 at a mean of 120, blocks/rival_c/notes.md)


def plant_table(count_at, pos_at, n_races: int, seed: int, spread: float = SPREAD, n_codes: int = 1 << NB):
    """(table, pos) for n_races: count_at(r) -> [count per code] (the noiseless plant at race r),
    each race a fresh Gaussian draw of sd spread * count (a timeout stays a timeout)."""
    rng = np.random.default_rng(seed)
    mean = np.array([count_at(r) for r in range(n_races)], dtype=float)
    pos = np.array([pos_at(r) for r in range(n_races)], dtype=bool)
    x = np.rint(mean + rng.normal(0.0, 1.0, mean.shape) * spread * mean)
    x = np.where(mean >= TIMEOUT, TIMEOUT, np.clip(x, 0, TIMEOUT))
    return x.astype(int), pos


def settled(rows: np.ndarray, ok_code, tail: int = 64) -> dict:
    """Figures of one closed-loop run (rows of run_model / gate_sim): settle_races = the
    race from which every race runs at a code whose noiseless count is in the spec
    window (ok_code(code) -> bool); excursions = races at a code out of it after the first
    race at a code in it; the code it ends on; over the last `tail` races the share of
    counts in the loop's window, timeouts and the mean count."""
    codes, counts = rows[:, 0], rows[:, 1]
    ok = np.array([ok_code(int(c)) for c in codes])
    bad = np.flatnonzero(~ok)
    exc = int(np.sum(~ok[int(np.argmax(ok)):])) if ok.any() else len(codes)
    settle = int(bad[-1] + 1) if bad.size else 0
    t = counts[-tail:]
    return dict(code=int(codes[-1]), settle_races=settle if settle < len(codes) else -1, excursions=exc,
                codes_seen=sorted({int(c) for c in codes[settle:]}) if settle < len(codes) else [],
                in_window=float(np.mean((t >= LO) & (t < HI))), timeouts=int(np.sum(t >= TIMEOUT)),
                mean_count=float(np.mean(np.minimum(t, TIMEOUT))), flag=int(rows[-1, 3]), lock=int(rows[-1, 2]))


def corner_plants(rows: list[dict]) -> dict:
    """{(corner, die): trim.Plant} from reports/rival_c_trim.csv rows; the count model
    (trim.fit_count) from the corner's nominal races.  A die is characterised at fewer
    codes: its drift is the nominal curve of its corner plus the die's offset from it,
    linear between the die's codes (so the nominal curve's steps between them stay)."""
    by = {}
    for r in rows:
        by.setdefault((r["corner"], r["die"]), []).append(r)
    nom = {c: trim.Plant.from_rows(rs) for (c, d), rs in by.items() if d == "nominal"}
    out = {}
    for (c, d), rs in by.items():
        if d == "nominal":
            out[(c, d)] = nom[c]
            continue
        n = nom.get(c)
        fit = (n.alpha_neg, n.alpha_pos, n.beta) if n else None
        p = trim.Plant.from_rows(rs, fit)
        if n:
            p = trim.Plant(n.codes, n.drift + np.interp(n.codes, p.codes, p.drift - n.drift_at(p.codes)), *fit,
                           raced=trim.raced_counts(rs))
        out[(c, d)] = p
    return out


def close(plant, n_races: int = 400, seed: int = 1, run_dir=None, start_low: int = 0, k: int = K) -> dict:
    """The loop closed around one plant for n_races from reset (mid code): the Python
    model, and when run_dir is given the gate-level netlist too (their rows must agree
    bit for bit; the netlist is the RTL at K).  start_low: that many forced timeouts first
    (the code walks down to its bottom: the worst initial code), not counted in the
    settling.  k: the model's vote flops (0: the loop without the vote flop)."""
    codes = np.arange(1 << NB)
    cnt, up = plant.count(codes), ~plant.mode_neg(codes)     # the plant does not change from race to race
    tab, pos = plant_table(lambda r: cnt, lambda r: up, n_races + start_low, seed)
    tab[:start_low] = TIMEOUT
    rows = run_model(tab, pos, Loop(k=k))
    lo, hi = spec_window()
    ok = (cnt >= lo) & (cnt <= hi)
    out = settled(rows[start_low:], lambda c: bool(ok[c]))
    out["model_count"] = int(cnt[out["code"]])
    if run_dir is not None:
        assert k == K, "the gate-level netlist is the RTL at K"
        g = gate_sim(tab, run_dir, pos)
        out["gate_agrees"] = bool((g == rows).all())
    return out


def close_pair(plant, i: int, n_races: int = 400, gate_dir=None, k: int = K) -> tuple[dict, dict]:
    """close() of plant number i from reset (seed 1 + i) and from the bottom code after
    forced timeouts (2^(NB+K): more than walk the code from the top to 0; seed 1001 + i); with gate_dir the gate
    level too, in gate_dir/r<i> and gate_dir/b<i>."""
    gd = lambda t: None if gate_dir is None else Path(gate_dir) / f"{t}{i}"
    return (close(plant, n_races, seed=1 + i, run_dir=gd("r"), k=k),
            close(plant, n_races, seed=1001 + i, start_low=1 << (NB + K), run_dir=gd("b"), k=k))


def spec_window() -> tuple[int, int]:
    """The spec's count window (row rival_c_count_window)."""
    from ... import spec
    lim = spec.load()["rival_c_count_window"]
    return int(lim["lo"]), int(lim["hi"])


_SETTLED: dict = {}


def settled_codes(rows=None, n_races: int = 400) -> dict:
    """{(corner, die): the code the loop ends on from reset} for every characterised plant
    (the same runs as tune_report.report(): seed 1 + the plant's index in report order); from the
    committed characterisation when rows is None (kept per file content: the closed-loop
    runs are deterministic)."""
    if rows is None:
        key = (trim.CSV.read_text(), n_races)
        if key not in _SETTLED:
            _SETTLED.clear()
            _SETTLED[key] = settled_codes(trim.rows(), n_races)
        return dict(_SETTLED[key])
    return {k: close(p, n_races, seed=1 + i)["code"] for i, k, p in ordered_plants(rows)}


def ordered_plants(rows) -> list:
    """[(index, (corner, die), plant)] in report order (corner; its nominal die first): the
    index seeds a plant's closed-loop runs (1 + index from reset, 1001 + index from the bottom)."""
    order = sorted(corner_plants(rows).items(), key=lambda kv: (kv[0][0], kv[0][1] != "nominal", kv[0][1]))
    return [(i, k, p) for i, (k, p) in enumerate(order)]


def settled_races(jobs: int = 2, out=trim.SETTLED_CSV, rounds: int = 6):
    """The plant model checked where it matters, and mended there: race every corner and
    die at the code the loop settles on (settled_codes); each such race is a
    characterisation row too (appended to reports/rival_c_trim.csv), so the plant now
    holds that code as measured and the loop may settle elsewhere; repeat until every
    settled code has been raced (at most `rounds` times) -> out: the rows at the final
    settled codes."""
    corners = {spice.corner_name(c): c for c in spice.all_corners()}
    for k in range(rounds):
        have = {(r["corner"], r["die"], r["code"]): r for r in trim.rows()}
        codes = settled_codes(list(have.values()))
        todo = [(corners[cn], None if d == "nominal" else int(d), c) for (cn, d), c in codes.items()
                if (cn, d, str(c)) not in have]
        print(f"settled round {k + 1}: {len(todo)} of {len(codes)} settled codes not yet raced", flush=True)
        if not todo:
            break
        trim.run_rows(todo, jobs, trim.CSV, what="settled")
    Path(out).unlink(missing_ok=True)
    for (cn, d), c in sorted(codes.items()):
        r = have.get((cn, d, str(c)))
        if r is not None:
            trim.append(r, out)


def main(argv=None):
    """make rival_c-tune-synth (--synth) and make rival_c-trim-settled (--settled); the
    closed-loop report: python -m shiver.cores.c.tune_report."""
    import argparse
    ap = argparse.ArgumentParser(prog="python -m shiver.cores.c.tune")
    ap.add_argument("--synth", action="store_true", help="yosys -> blocks/rival_c_tune/ views")
    ap.add_argument("--settled", action="store_true",
                    help="race every corner and die at the code the loop settles on -> reports/rival_c_trim_settled.csv")
    ap.add_argument("--jobs", type=int, default=int(__import__("os").environ.get("NPROC", "2")))
    a = ap.parse_args(argv)
    if a.synth:
        print(synth())
    if a.settled:
        settled_races(jobs=a.jobs)


if __name__ == "__main__":
    main()
