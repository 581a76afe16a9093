"""Bench set-up shared by `size` (K trim) and `check`: the temperature sweeps of the box drift.

dc temp sweeps start at 27 C (the nominal, solved first) and continue up to 125 C and down to
-40 C, each point starting from the last. The steps are exact in binary (12.25 = 98/8,
8.375 = 67/8) so that both ends are hit exactly."""
SWEEPS = (("up", 125.0, 12.25), ("dn", -40.0, -8.375))
DRIFT_TEMPS = tuple(sorted({27.0 + k * st for _, stop, st in SWEEPS
                            for k in range(round((stop - 27.0) / st) + 1)}))


def sweep_values(res: dict, name: str, v: float) -> dict[float, float]:
    """{temp: value} of one quantity at supply v from lines `@@ <name>_<up|dn>_<v> values...`."""
    out = {}
    for tag, _, st in SWEEPS:
        for k, x in enumerate(res.get(f"{name}_{tag}_{v:g}", [])):
            out[27.0 + k * st] = x
    return out


# A valid operating point of this cell: vref between 0.5 V and vdd, supply current positive and
# below 100 uA, iref between 10 nA and 10 uA. The xhigh_po model's voltage coefficient turns
# negative above some 700 V per segment; Newton occasionally lands on such a non-physical
# solution (nodes at 1e5 V, mA flowing), from any start. These checks catch it.
VALID = ("(v(vref) gt 0.5) and (v(vref) lt {vdd}) and (-i(vdd) gt 0) and (-i(vdd) lt 1e-4)"
         " and (i(vo) gt 1e-8) and (i(vo) lt 1e-5)")


def robust_op(setup: str, vdd: str = "$v", temp: str = "$t", retries=(0.05, -0.05, 0.2),
              fresh: bool = True) -> str:
    """ngspice control lines: solve the operating point at `temp` and check it (VALID). The
    non-physical solutions are a property of the solver's path at one exact temperature, not of
    the circuit: a point that lands on one is solved afresh at a temperature 0.05 C (then -0.05,
    then 0.2 C) away, physically the same point. `setup` holds what a `reset` forgets (altered
    sources; alterparam values survive). Leaves the variable `okvar` (1 valid, 0 not) and the variable `tused`
    (the temperature solved) for the bench to report; a point still invalid is a failed measurement.
    fresh=False (Monte Carlo) never resets, which would draw a new sample."""
    valid = VALID.format(vdd=vdd)
    lines = (["reset"] if fresh else []) + ([setup] if setup else []) + [
        f"set tused = {temp}", f"set temp = {temp}", "op", f"let okv = {valid}"]
    for dt in retries:
        # vectors belong to the plot of the last analysis; the temperature goes through a variable
        lines += ["if okv eq 0", f"  let tnext = {temp} + {dt}", '  set tused = "$&tnext"'] + (
            ["  reset"] + ([f"  {setup}"] if setup else []) if fresh else []) + [
            "  set temp = $tused", "  op", f"  let okv = {valid}", "end"]
    lines += ['set okvar = "$&okv"']  # a variable: it outlives the op plot (e.g. past an ac)
    return "\n".join(lines)
