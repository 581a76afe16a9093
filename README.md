# Tigmo

Tigmo sizes micropower bias and reference cells on SKY130 1.8 V devices and proves each one by
ngspice over corners, temperature and mismatch, by layout that is DRC/LVS clean, and by
re-simulation after extraction. Blocks: an improved constant-gm bias cell (`cgm_bias`) and an
n-well CMOS bandgap with a Vref/R current output (`bandgap`).

## Set-up: two commands
```
make        # set-up, then the main job
make test   # set-up, then every test
```
Both create `.venv` (Python 3.11) and install numpy, scipy, sympy, jinja2, pytest, klayout (the
wheel, for `klayout.db`) and matplotlib when missing, then check that ngspice 45, magic, netgen,
klayout, openvaf and `$PDK_ROOT/sky130A` are present, naming the first missing one in a one-line
error. Nothing else is downloaded. matplotlib is the one package beyond the brief's list: it
draws the datasheet and Monte Carlo plots (histograms, Vref vs temperature), which people look
at rather than read.

CI runs `.ci/run`, which calls `make test` on a clean clone; any pytest failure, including exit
code 5 ("no tests collected"), fails it.

## Using it
```
python -m tigmo --help              # the verbs
python -m tigmo tools               # check the tools and the kit
python -m tigmo hand                # hand-analysis report (reference equations + simulated pnp VEB)
python -m tigmo spec [block]        # figure | brief | limit in force | reason
python -m tigmo size <block>        # sizing from the spec and the gm/ID tables
python -m tigmo check <block> [--short]   # benches -> spec check table
```
(run inside the venv with `PYTHONPATH=src`, as the Makefile does).

## Where things are
- `specs/brief.toml`: the brief's table, never edited. `specs/<block>.toml`: the limits in
  force, frozen at milestone 1 (`docs/milestone1.md`); a limit that differs from the brief
  carries its reason (only `pf_gain`: < 0.5 revised to < 0.75, the hand analysis shows the
  constant-gm loop's positive-feedback gain is 2/3 at a 4:1 ratio whatever the sizing).
- `src/tigmo/hand/`: pure functions of the reference's equations, cited by FILE:LINE.
- `src/tigmo/spice/`: jinja2 templates rendered with StrictUndefined, batch ngspice in parallel.
- `src/tigmo/bench.py`, `src/tigmo/check.py`: corners, per-corner decks, the spec check.
- `src/tigmo/gmid/`, `src/tigmo/blocks/<block>/`, `src/tigmo/layout/`, `src/tigmo/verify/`.
- `tests/` (`tests/cases/` for inputs we write, `tests/fixtures/` for files from elsewhere).
- Generated files go to `build/` (git-ignored): tables, decks, logs, GDS, reports.

## Measured figures
Only figures measured on this machine, with their corner, temperature and supply, appear here
and in `docs/`. See `docs/milestone1.md` for the hand analysis and the device operating points
behind the specification.
