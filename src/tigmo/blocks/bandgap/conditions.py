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
