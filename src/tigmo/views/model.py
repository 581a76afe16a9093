"""Verilog-A behavioural model of a block: characterise, fit, render, compile, check.

1. ``characterise``: one ngspice run of the block's netlist at tt (the `<block>_tb-char` bench):
   each output over temperature x supply (op), a supply sweep from 0 V (turn-on), the AC transfer
   from vdd to each output (PSRR with its pole) and a start-up transient from a 0 V ramp.
2. ``fit``: least squares of each output and of the quiescent supply current to a cubic in
   temperature with a quadratic supply term, the turn-on (von, vw), the start-up lag and the
   supply-coupling pole. Every number comes from the characterisation record.
3. ``render_va`` (veriloga/behavioural.va.j2, StrictUndefined) and ``compile_va`` (OpenVAF).
4. ``characterise`` again with the compiled model in place of the netlist (``pre_osdi``), the
   same bench and loads, and ``compare`` the two records within ``TOL``.

The bench is the same text for both: only the device-under-test line differs.
"""
from __future__ import annotations

import hashlib
import json
import math
import shutil
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from tigmo import TigmoError
from tigmo.pdk import Pdk
from tigmo.spice import render, run_many

HERE = Path(__file__).parent
TEMPLATE = HERE / "veriloga" / "behavioural.va.j2"
TEMPS = (-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0)
VDDS = (1.62, 1.71, 1.8, 1.89, 1.98)
T0, V0 = 27.0, 1.8
RAMP = 1e-6  # s, vdd ramp from 0 V of the start-up transient
T_WINDOW = 100e-6  # s simulated after the ramp
AC_F = (10.0, 10e6)
F_BAND = 100e3  # Hz, the supply coupling is fitted and held up to here (one pole; above it the
# blocks' transfer has more poles and zeros than the model)
SWEEP_STEP = 0.05  # V, turn-on sweep
RSHUNT = ".option rshunt=1e12"  # as the blocks' benches: 1 pA/V to ground keeps every node defined
# ngspice's default RELTOL (1e-3) gave sub-mV steps in the bandgap's Vref(T, VDD) and accepted false
# operating points (mA of supply current, an internal node at -2 kV at -25 C/1.62 V); at 1e-5
# the surface is smooth and every point physical. The fit needs the smooth surface.
RELTOL = ".option reltol=1e-5"
COEFS = ("c00", "c10", "c20", "c30", "c01", "c11", "c02")

# Tolerances of the model against the transistor level over TEMPS x VDDS (and the other checks).
TOL = {
    "v_abs": 1e-3,  # V, voltage outputs at every (T, VDD)
    "i_rel": 0.01,  # relative, current outputs and supply current at every (T, VDD)
    "psrr_db_1k": 1.0,  # dB, |transfer| from vdd at 1 kHz
    "psrr_db_band": 3.0,  # dB, |transfer| from 10 Hz to F_BAND
    "t_startup_rel": 0.25,  # relative, start-up time (with an absolute floor below)
    "t_startup_abs": 1e-6,  # s
}


@dataclass(frozen=True)
class Output:
    """A block output as the characterisation bench loads it and the model drives it."""

    pin: str
    kind: str  # 'v' (voltage output) or 'i' (current output)
    load: str  # SPICE load: 'R <ohms>' to ground, or 'V <volts>' (a source that takes the current)
    ref: str = ""  # current outputs: 'vdd' (sources into the load) or 'vss' (sinks from it)
    what: str = ""

    @property
    def unit(self) -> str:
        return "V" if self.kind == "v" else "A"

    @property
    def load_text(self) -> str:
        kind, val = self.load.split()
        return f"{float(val) / 1e6:g} Mohm to vss" if kind == "R" else f"held at {float(val):g} V"


# The loads are the blocks' bench loads (their benches' _dut text): the model holds for these.
BLOCKS: dict[str, tuple[Output, ...]] = {
    "bandgap": (Output("vref", "v", "R 10e6", what="bandgap voltage"),
                Output("iref", "i", "V 0.9", "vdd", "reference current sourced into the load")),
}


def outputs_for(block: str) -> tuple[Output, ...]:
    if block not in BLOCKS:
        raise TigmoError(f"no behavioural-model description for block '{block}' (known: {', '.join(BLOCKS)})")
    return BLOCKS[block]


# ---- the characterisation bench -------------------------------------------------------------
def _q(o: Output) -> str:
    """The ngspice expression of an output's value (a current is positive out of the pin)."""
    return f"v({o.pin})" if o.kind == "v" else f"i(vl_{o.pin})"


def char_decks(block: str, pins: list[str], outs: tuple[Output, ...], dut: str, lib: str | None = None,
               osdi: str | None = None, temps=TEMPS, vdds=VDDS) -> dict[str, str]:
    """The `<block>_tb-char` bench as two decks run side by side: 'op' (outputs and supply
    current over temperature x supply) and 'dyn' (turn-on sweep, supply transfer, start-up).
    ``dut`` is the device line(s) with nets named as the pins."""
    loads = []
    for o in outs:
        kind, val = o.load.split()
        loads.append(f"Rl_{o.pin} {o.pin} 0 {val}" if kind == "R" else f"Vl_{o.pin} {o.pin} 0 dc {val}")
    head = [f"* {block}_tb-char ({{part}}): outputs over temperature and supply, turn-on sweep, "
            "supply transfer, start-up (tt)"]
    if lib:
        head.append(f".lib {lib} tt")
    head += [f"Vdd vdd 0 dc {V0:g} ac 1 pwl(0 0 {RAMP:g} {V0:g})", "Vss vss 0 0", RSHUNT, RELTOL, dut, *loads, ".control"]
    if osdi:
        head.append(f"pre_osdi {osdi}")
    # per temperature, two supply sweeps outward from V0: each starts from the operating point the
    # block's hints describe (at V0) and continues from point to point (no fresh guess per point)
    up = [v for v in vdds if v >= V0]
    dn = [v for v in sorted(vdds, reverse=True) if v <= V0]
    step = round(up[1] - up[0], 9) if len(up) > 1 else 0.1
    # (a dc sweep does not take up a new `set temp` by itself: the op before it does)
    op = [f"foreach t {' '.join(f'{t:g}' for t in temps)}", "  set temp = $t", "  op"]
    for tag, seq in (("up", up), ("dn", dn)):
        if len(seq) < 2:
            continue
        op += [f"  dc vdd {seq[0]:g} {seq[-1]:g} {step if tag == 'up' else -step:g}",
               "  let idd = -i(vdd)", "  let swv = v(vdd)",
               f"  echo @@ {tag}_vdd_$t $&swv", f"  echo @@ {tag}_idd_$t $&idd"]
        op += [f"  let sw_{o.pin} = {_q(o)}\n  echo @@ {tag}_{o.pin}_$t $&sw_{o.pin}" for o in outs]
    op += ["end"]
    dyn = [f"set temp = {T0:g}", f"alter vdd dc = {V0:g}",
           f"dc vdd 0 {max(vdds):g} {SWEEP_STEP:g}", "let sw_v = v(vdd)", "echo @@ sw_vdd $&sw_v"]
    for o in outs:
        dyn += [f"let sw_{o.pin} = {_q(o)}", f"echo @@ sw_{o.pin} $&sw_{o.pin}"]
    dyn += [f"ac dec 10 {AC_F[0]:g} {AC_F[1]:g}", "let acf = real(frequency)", "echo @@ ac_f $&acf"]
    for o in outs:
        dyn += [f"let acr_{o.pin} = real({_q(o)})", f"let aci_{o.pin} = imag({_q(o)})",
                f"echo @@ acr_{o.pin} $&acr_{o.pin}", f"echo @@ aci_{o.pin} $&aci_{o.pin}"]
    dyn += [f"tran {min(RAMP / 20, 0.1e-6):g} {RAMP + T_WINDOW:g} uic", "let tt = time", "echo @@ tr_t $&tt",
            "let tv = v(vdd)", "echo @@ tr_vdd $&tv"]
    for o in outs:
        dyn += [f"let tr_{o.pin} = {_q(o)}", f"echo @@ tr_{o.pin} $&tr_{o.pin}"]
    tail = ["echo \"@@ done 1\"", ".endc", ".end", ""]
    return {part: "\n".join(head).replace("{part}", part) + "\n" + "\n".join(body + tail)
            for part, body in (("op", op), ("dyn", dyn))}


def _grid(res: dict, key: str, temps, vdds) -> list[list[float]]:
    """grid[t][v] from the per-temperature sweeps `up_<key>_<t>` / `dn_<key>_<t>`."""
    out = []
    for t in temps:
        got = {}
        for tag in ("up", "dn"):
            vs, ys = res.get(f"{tag}_vdd_{t:g}", []), res.get(f"{tag}_{key}_{t:g}", [])
            got.update({round(v, 6): y for v, y in zip(vs, ys)})
        try:
            out.append([got[round(v, 6)] for v in vdds])
        except KeyError as exc:
            raise TigmoError(f"characterisation: no {key} at {t:g} C, {exc} V") from None
    return out


def settle_time(t, y, final: float, t_on: float, band: float = 0.01) -> float:
    """Time after ``t_on`` from which ``y`` stays within ``band`` (relative) of ``final``."""
    tol = band * abs(final)
    last_out = None
    for k in range(len(t)):
        if abs(y[k] - final) > tol:
            last_out = k
    if last_out is None:
        return 0.0
    if last_out == len(t) - 1:
        return math.nan
    return max(t[last_out + 1] - t_on, 0.0)


def characterise(block: str, pins: list[str], outs: tuple[Output, ...], dut: str, pdk: Pdk, workdir: Path,
                 lib: bool = True, osdi: Path | None = None, name: str = "char") -> dict:
    """Run the char bench on ``dut`` (netlist include + instance, or the model's N line);
    ``lib``: load the kit's models (tt)."""
    decks = char_decks(block, pins, outs, dut, str(pdk.model_lib) if lib else None,
                       str(osdi) if osdi else None)
    jobs = [(text, Path(workdir) / part, f"{name}_{part}") for part, text in decks.items()]
    got = run_many(jobs, pdk)
    for r in got:
        if isinstance(r, Exception):
            raise r
    res = {k: v for r in got for k, v in r.items()}
    rec = {"block": block, "temps": list(TEMPS), "vdds": list(VDDS), "t0": T0, "v0": V0,
           "outputs": [asdict(o) for o in outs], "op": {}, "sweep": {"vdd": res["sw_vdd"]},
           "ac": {"f": res["ac_f"]}, "tran": {"t": res["tr_t"], "vdd": res["tr_vdd"]}, "t_startup": {}}
    rec["op"]["idd"] = _grid(res, "idd", TEMPS, VDDS)
    t_on = RAMP * min(VDDS) / V0  # vdd reaches the lowest supply of the range
    bad = [f"{t:g} C/{v:g} V: supply current {rec['op']['idd'][i][j]:.3g} A"
           for i, t in enumerate(TEMPS) for j, v in enumerate(VDDS) if not rec["op"]["idd"][i][j] > 0]
    for o in outs:
        rec["op"][o.pin] = _grid(res, o.pin, TEMPS, VDDS)
        if o.kind == "v":
            bad += [f"{t:g} C/{v:g} V: {o.pin} = {rec['op'][o.pin][i][j]:.4g} V outside 0..vdd"
                    for i, t in enumerate(TEMPS) for j, v in enumerate(VDDS) if not 0 <= rec["op"][o.pin][i][j] <= v]
        rec["sweep"][o.pin] = res[f"sw_{o.pin}"]
        rec["ac"][o.pin] = {"re": res[f"acr_{o.pin}"], "im": res[f"aci_{o.pin}"]}
        rec["tran"][o.pin] = res[f"tr_{o.pin}"]
        final = rec["op"][o.pin][TEMPS.index(T0)][VDDS.index(V0)]
        rec["t_startup"][o.pin] = settle_time(rec["tran"]["t"], rec["tran"][o.pin], final, t_on)
    if bad:
        raise TigmoError(f"{block} characterisation ({name}): unphysical operating point at {bad[0]}"
                         + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else "")
                         + f"; logs in {Path(workdir)}")
    return rec


def block_nodeset(block: str, inst: str = "x1") -> str:
    """The block's own convergence hints, if its netlist module offers
    ``nodeset(inst, vdd) -> str`` (tigmo.blocks.<block>.netlist); else ''. Hints only."""
    import importlib
    try:
        mod = importlib.import_module(f"tigmo.blocks.{block}.netlist")
    except ModuleNotFoundError:
        return ""
    fn = getattr(mod, "nodeset", None)
    return fn(inst=inst, vdd=V0) if callable(fn) else ""


def netlist_dut(block: str, pins: list[str], netlist: Path, nodeset: str = "") -> str:
    return f".include {Path(netlist).resolve()}\nX1 {' '.join(pins)} {block}" + (f"\n{nodeset}" if nodeset else "")


def model_dut(block: str, pins: list[str]) -> str:
    return f"N1 {' '.join(pins)} {block}_va_m\n.model {block}_va_m {block}_va"


# ---- the fit --------------------------------------------------------------------------------
def _basis(dt: np.ndarray, dv: np.ndarray) -> np.ndarray:
    return np.stack([np.ones_like(dt), dt, dt ** 2, dt ** 3, dv, dt * dv, dv ** 2], axis=-1)


def _fit_surface(grid, temps, vdds, en, c01: float | None = None) -> tuple[dict, float, tuple[float, float]]:
    """Least squares of grid[t][v] / en(v) to the basis; returns coefficients, the largest
    |residual| and the (T, VDD) where it is. ``c01`` given: the supply slope at (T0, V0) is held at
    that value (the small-signal one, so DC and AC agree) and the other terms are fitted."""
    T, V = np.meshgrid(np.array(temps) - T0, np.array(vdds) - V0, indexing="ij")
    y = (np.array(grid, dtype=float) / np.array([en(v) for v in vdds])[None, :]).ravel()
    A = _basis(T.ravel(), V.ravel())
    if c01 is None:
        c, *_ = np.linalg.lstsq(A, y, rcond=None)
    else:
        k = COEFS.index("c01")
        rest = [i for i in range(len(COEFS)) if i != k]
        cr, *_ = np.linalg.lstsq(A[:, rest], y - c01 * A[:, k], rcond=None)
        c = np.zeros(len(COEFS))
        c[rest], c[k] = cr, c01
    r = np.abs(A @ c - y)
    k = int(np.argmax(r))
    where = (float(T.ravel()[k] + T0), float(V.ravel()[k] + V0))
    return dict(zip(COEFS, (float(x) for x in c))), float(r[k]), where


def _check_residual(name: str, res: float, where, scale: float, tol: float, unit: str) -> None:
    """A point far off the smooth surface is an operating point to look at, not a model error."""
    if res > tol * scale:
        raise TigmoError(f"fit: {name} at {where[0]:g} C/{where[1]:g} V is {res:.3g} {unit} off a smooth "
                         f"surface in T and VDD (limit {tol * scale:.3g} {unit}): check the transistor-level "
                         "operating point there")


def _turn_on(sweep_v, sweep_y, y_low: float) -> tuple[float, float]:
    """Supply where y reaches 50 % of its value at the lowest supply (first crossing from below),
    and the 10-90 % width."""
    v, y = np.asarray(sweep_v), np.asarray(sweep_y) / y_low

    def cross(level):
        k = np.nonzero(y >= level)[0]
        if len(k) == 0 or k[0] == 0:
            raise TigmoError(f"turn-on: output never crosses {level:.0%} of its 1.62 V value in the sweep")
        i = k[0]
        return float(v[i - 1] + (level - y[i - 1]) * (v[i] - v[i - 1]) / (y[i] - y[i - 1]))

    v10, v50, v90 = cross(0.1), cross(0.5), cross(0.9)
    return v50, max((v90 - v10) / (2 * math.atanh(0.8)), 0.005)


def _transfer_fit(f, h, a0: float) -> tuple[float, float, float]:
    """Fit H(f) = a0 + a1 (j f/fp) / (1 + j f/fp) to the measured complex transfer (log-magnitude
    error up to F_BAND); returns a1, fp and the worst dB error."""
    f, h = np.asarray(f), np.asarray(h)
    sel = f <= F_BAND * 1.001
    f, h = f[sel], h[sel]
    best = None
    for fp in np.logspace(0, 8, 321):
        s = 1j * f / fp
        g = s / (1 + s)
        # linear least squares in a1 on the complex data, relative weighting
        w = 1 / np.maximum(np.abs(h), 1e-30)
        num = np.real(np.sum(np.conj(g * w) * (h - a0) * w))
        den = np.real(np.sum(np.abs(g * w) ** 2))
        a1 = num / den if den > 0 else 0.0
        m = a0 + a1 * g
        err = np.max(np.abs(20 * np.log10(np.maximum(np.abs(m), 1e-30) / np.maximum(np.abs(h), 1e-30))))
        if best is None or err < best[2]:
            best = (float(a1), float(fp), float(err))
    return best


def fit(rec: dict) -> dict:
    """Model parameters from a characterisation record (the transistor level's)."""
    outs = [Output(**o) for o in rec["outputs"]]
    temps, vdds = rec["temps"], rec["vdds"]
    it0, ilow = temps.index(T0), vdds.index(min(vdds))
    # turn-on from the output that turns on last
    ons = [_turn_on(rec["sweep"]["vdd"], rec["sweep"][o.pin], rec["op"][o.pin][it0][ilow]) for o in outs]
    von, vw = max(ons)
    if von + 3 * vw > min(vdds):
        raise TigmoError(f"turn-on at {von:.3f} V (width {vw * 1e3:.0f} mV) reaches into the supply range")

    def en(v):
        return 0.5 * (1 + math.tanh((v - von) / vw))

    p = {"block": rec["block"], "von": von, "vw": vw, "t0": T0, "v0": V0, "outputs": [], "residual": {}}
    idd = np.array(rec["op"]["idd"], dtype=float)
    iq = idd.copy()
    for o in outs:
        h = np.array(rec["ac"][o.pin]["re"]) + 1j * np.array(rec["ac"][o.pin]["im"])
        a0 = float(np.real(h[0]))  # the small-signal supply slope at the lowest frequency (T0, V0)
        coef, r, where = _fit_surface(rec["op"][o.pin], temps, vdds, en, c01=a0 / en(V0))
        p["residual"][o.pin] = r
        if o.kind == "v":
            _check_residual(o.pin, r, where, 1.0, TOL["v_abs"] / 2, "V")
        else:
            _check_residual(o.pin, r, where, abs(coef["c00"]), TOL["i_rel"] / 2, "A")
        if o.kind == "i" and o.ref == "vdd":
            iq -= np.array(rec["op"][o.pin], dtype=float)
        a1, fp, err = _transfer_fit(rec["ac"]["f"], h, a0)
        p["outputs"].append(dict(asdict(o), unit=o.unit, load_text=o.load_text, coef=coef, a1=a1, fp=fp,
                                 transfer_fit_db=err))
    p["iq"], p["residual"]["iq"], where = _fit_surface(iq.tolist(), temps, vdds, en)
    _check_residual("quiescent supply current", p["residual"]["iq"], where, abs(p["iq"]["c00"]),
                    TOL["i_rel"] / 2, "A")
    # start-up: the slowest output; en crosses 50 % when vdd crosses von during the ramp
    t_on = RAMP * min(vdds) / V0
    t_von = RAMP * von / V0
    ts = [rec["t_startup"][o.pin] for o in outs]
    if any(math.isnan(x) for x in ts):
        raise TigmoError("start-up: an output did not settle in the characterisation transient")
    p["t_startup"] = max(ts)
    p["tau"] = max((p["t_startup"] + t_on - t_von) / math.log(100), 1e-9)
    return p


# ---- render, compile -------------------------------------------------------------------------
def render_va(params: dict, pins: list[str], fit_file: str = "fit.json") -> str:
    name = f"{params['block']}_va"
    return render(TEMPLATE.read_text(), name=name, block=params["block"], pins=pins, vdd="vdd", vss="vss",
                  outputs=params["outputs"], iq=params["iq"], von=params["von"], vw=params["vw"],
                  tau=params["tau"], t0=f"{T0:g}", v0=f"{V0:g}",
                  temps=[f"{t:g}" for t in TEMPS], vdds=[f"{v:g}" for v in VDDS], fit_file=fit_file,
                  f_lo=_hz(AC_F[0]), f_hi=_hz(F_BAND))


def compile_va(va: Path, osdi: Path | None = None, timeout: float = 120) -> Path:
    """OpenVAF ``va`` into ``osdi`` (default: next to it); a one-line TigmoError on failure."""
    if shutil.which("openvaf") is None:
        raise TigmoError("required tool 'openvaf' not found on PATH")
    va = Path(va)
    osdi = Path(osdi) if osdi else va.with_suffix(".osdi")
    osdi.unlink(missing_ok=True)
    proc = subprocess.run(["openvaf", str(va), "-o", str(osdi)], capture_output=True, text=True, timeout=timeout)
    if proc.returncode != 0 or not osdi.is_file():
        msg = [l for l in (proc.stderr + proc.stdout).splitlines() if "error" in l.lower()] or ["no output"]
        raise TigmoError(f"openvaf {va.name}: {msg[0].strip()}")
    return osdi


# ---- comparison --------------------------------------------------------------------------------
def _hz(f: float) -> str:
    for scale, pre in ((1e6, "M"), (1e3, "k")):
        if f >= scale:
            return f"{f / scale:.3g} {pre}Hz"
    return f"{f:.3g} Hz"


def _db(x: complex) -> float:
    return 20 * math.log10(max(abs(x), 1e-30))


def compare(tr: dict, va: dict, tol: dict = TOL) -> list[dict]:
    """Rows (quantity, worst error, tolerance, where, pass) of the model against the transistor level."""
    rows = []
    temps, vdds = tr["temps"], tr["vdds"]

    def worst(a, b, rel):
        w = (0.0, "")
        for i, t in enumerate(temps):
            for j, v in enumerate(vdds):
                e = abs(b[i][j] - a[i][j]) / (abs(a[i][j]) if rel else 1.0)
                if e > w[0] or not w[1]:
                    w = (e, f"{t:g}C/{v:g}V")
        return w

    for o in (Output(**x) for x in tr["outputs"]):
        rel = o.kind == "i"
        e, where = worst(tr["op"][o.pin], va["op"][o.pin], rel)
        lim = tol["i_rel"] if rel else tol["v_abs"]
        rows.append(dict(quantity=f"{o.pin} (T, VDD)", error=e, tol=lim, unit="rel" if rel else "V",
                         where=where, passed=e <= lim))
        f = np.asarray(tr["ac"]["f"])
        ht = np.array(tr["ac"][o.pin]["re"]) + 1j * np.array(tr["ac"][o.pin]["im"])
        hv = np.array(va["ac"][o.pin]["re"]) + 1j * np.array(va["ac"][o.pin]["im"])
        k1 = int(np.argmin(np.abs(f - 1e3)))
        e1 = abs(_db(hv[k1]) - _db(ht[k1]))
        rows.append(dict(quantity=f"{o.pin} supply transfer at 1 kHz", error=e1, tol=tol["psrr_db_1k"], unit="dB",
                         where=_hz(f[k1]), passed=e1 <= tol["psrr_db_1k"]))
        band = f <= F_BAND * 1.001
        eb = [abs(_db(hv[k]) - _db(ht[k])) for k in np.nonzero(band)[0]]
        kb = int(np.nonzero(band)[0][int(np.argmax(eb))])
        rows.append(dict(quantity=f"{o.pin} supply transfer {_hz(AC_F[0])}-{_hz(F_BAND)}", error=max(eb), tol=tol["psrr_db_band"],
                         unit="dB", where=_hz(f[kb]), passed=max(eb) <= tol["psrr_db_band"]))
        ta, tb = tr["t_startup"][o.pin], va["t_startup"][o.pin]
        lim_t = max(tol["t_startup_rel"] * ta, tol["t_startup_abs"])
        rows.append(dict(quantity=f"{o.pin} start-up time", error=abs(tb - ta), tol=lim_t, unit="s",
                         where=f"{RAMP * 1e6:g} us ramp", ref=ta, model=tb, passed=abs(tb - ta) <= lim_t))
    e, where = worst(tr["op"]["idd"], va["op"]["idd"], True)
    rows.append(dict(quantity="supply current (T, VDD)", error=e, tol=tol["i_rel"], unit="rel", where=where,
                     passed=e <= tol["i_rel"]))
    return rows


def format_compare(block: str, rows: list[dict]) -> str:
    out = [f"{block}: Verilog-A model vs transistor level (tt)"]
    for r in rows:
        out.append(f"  {r['quantity']:32s} error {r['error']:.3g} {r['unit']:3s} (tol {r['tol']:.3g}) "
                   f"at {r['where']:22s} {'PASS' if r['passed'] else 'FAIL'}")
    return "\n".join(out)


# ---- the whole stage ------------------------------------------------------------------------------
def _hash(*paths: Path) -> str:
    h = hashlib.sha256()
    for p in paths:
        h.update(Path(p).read_bytes())
    h.update(Path(__file__).read_bytes())
    return h.hexdigest()[:16]


def build_model(block: str, pins: list[str], netlist: Path, pdk: Pdk, outdir: Path,
                outs: tuple[Output, ...] | None = None, lib: bool = True) -> dict:
    """Characterise the netlist (cached by content), fit, write ``<block>_va.va`` and its fit record,
    compile, run the model through the same bench and compare. Returns paths and the comparison."""
    outs = outs if outs is not None else outputs_for(block)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    key = _hash(netlist)
    for stale in ("fit.json", "compare.json", "char_va.json", f"{block}_va.va", f"{block}_va.osdi"):
        (outdir / stale).unlink(missing_ok=True)  # a failure below must not leave an older model behind
    cache = outdir / "char_tr.json"
    tr = json.loads(cache.read_text()) if cache.is_file() else None
    if tr is None or tr.get("key") != key:
        cache.unlink(missing_ok=True)
        tr = characterise(block, pins, outs, netlist_dut(block, pins, netlist, block_nodeset(block)), pdk,
                          outdir / "run_tr", lib=lib, name="char_tr")
        tr["key"] = key
        cache.write_text(json.dumps(tr))
    params = fit(tr)
    (outdir / "fit.json").write_text(json.dumps(params, indent=1))
    va = outdir / f"{block}_va.va"
    va.write_text(render_va(params, pins))
    osdi = compile_va(va, outdir / f"{block}_va.osdi")
    vm = characterise(block, pins, outs, model_dut(block, pins), pdk, outdir / "run_va", lib=False,
                      osdi=osdi.resolve(), name="char_va")
    (outdir / "char_va.json").write_text(json.dumps(vm))
    rows = compare(tr, vm)
    (outdir / "compare.json").write_text(json.dumps(rows, indent=1))
    return {"va": va, "osdi": osdi, "fit": params, "tr": tr, "va_char": vm, "compare": rows}
