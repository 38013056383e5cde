# shiver-rings

Smallest-area true random bit source for a 1.2 V microcontroller die on IHP
SG13G2, as three rival entropy cores built to one specification
(`spec/spec.toml`):

- **A** dual-oscillator sampling (fast ring sampled by a slow jittery ring through a latch);
- **B** delay-line sampling (a fast edge down a tapped line, captured on the slow edge);
- **C** edge racing (two edges in an even-stage ring; LSBs of the cycles-to-collapse count).

## The two commands

On a fresh machine (Debian, root, `$PDK_ROOT` holding `ihp-sg13g2`, default `/opt/pdk`):

```sh
make all     # set-up, then benches -> figures -> datasheet (reports/)
make test    # set-up, then the test suite (what CI runs: .ci/run)
```

Both install what they need themselves (apt packages if missing; a venv in
`build/venv` with numpy, scipy, pytest, klayout from PyPI; the klayout-pex venv
where the sign-off flow needs it) and are quick when already installed.
The Makefile sets `PDK=ihp-sg13g2` (the machine's default `PDK` is sky130A).

## Layout of the repository

| folder | what |
|---|---|
| `shiver/` | Python package: jitter model, device parameters, noise sizing, ngspice runner, bit generators, statistics, spec checker, layout primitives |
| `spec/` | the specification table, one source of truth |
| `benches/` | SPICE bench templates and ngspice control scripts |
| `blocks/<cell>/` | xschem schematic/symbol, `layout.py`, design notes per cell |
| `reports/` | small committed results, milestone report, datasheet |
| `tests/` | pytest; `tests/cases/` our inputs, `tests/fixtures/` inputs from elsewhere |
| `build/` | everything generated (venvs, GDS, raw waveforms, extraction) — git-ignored |

## Packages

Where a package the brief names is not served, the nearest served one is used
and listed here. (None so far.)
