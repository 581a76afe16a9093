"""Check table predictions against direct ngspice operating points of the sized devices.

Independent of the table build on purpose: one plain deck per (corner, temperature) with the
temperature set by `.temp` (the build uses `option temp` inside a loop) and each device at its
real size (w=wf, m fingers) with its own sources.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from tigmo import TigmoError
from tigmo.gmid.build import DEVICES, POLARITY
from tigmo.gmid.size import Device
from tigmo.pdk import Pdk
from tigmo.spice.run import render, run_many

DECK = """* direct operating points, corner {{ corner }}, {{ temp }} C
.lib {{ model_lib }} {{ corner }}
.temp {{ temp }}
{% for d in devs -%}
vg{{ loop.index0 }} g{{ loop.index0 }} 0 {{ d.pol * d.vgs }}
vd{{ loop.index0 }} d{{ loop.index0 }} 0 {{ d.pol * d.vds }}
vb{{ loop.index0 }} b{{ loop.index0 }} 0 {{ -d.pol * d.vsb }}
x{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} 0 b{{ loop.index0 }} {{ d.model }} w={{ d.wf }} l={{ d.l }} m={{ d.m }}
{% endfor -%}
.control
op
{% for d in devs -%}
{% set p = "@m.x%d.m%s" % (loop.index0, d.model) -%}
echo "@@ dev{{ loop.index0 }} $&{{ p }}[id] $&{{ p }}[gm] $&{{ p }}[vth] $&{{ p }}[gds]"
{% endfor -%}
echo "@@ done 1"
.endc
.end
"""


@dataclass(frozen=True)
class Row:
    dev: Device
    id: float
    gm: float
    vth: float
    gds: float

    @property
    def err_id(self) -> float:
        return self.dev.id / self.id - 1

    @property
    def err_gm(self) -> float:
        return self.dev.gm / self.gm - 1

    @property
    def err_vth(self) -> float:
        return self.dev.vth - self.vth

    def ok(self, tol: float = 0.03, tol_vth: float = 0.005) -> bool:
        return abs(self.err_id) <= tol and abs(self.err_gm) <= tol and abs(self.err_vth) <= tol_vth


def simulate(devs: list[Device], pdk: Pdk, workdir: Path, workers: int | None = None) -> list[Row]:
    """Direct ngspice op of every device at its own bias (|VGS|, |VDS|, |VSB| from the table)."""
    groups: dict[tuple[str, float], list[int]] = {}
    for i, d in enumerate(devs):
        groups.setdefault((d.corner, d.temp), []).append(i)
    jobs = []
    for (corner, temp), idx in groups.items():
        rows = [dict(pol=POLARITY[devs[i].device], model=DEVICES[devs[i].device], vgs=devs[i].vgs,
                     vds=devs[i].vds, vsb=devs[i].vsb, wf=devs[i].wf, l=devs[i].l, m=devs[i].m)
                for i in idx]
        deck = render(DECK, corner=corner, temp=temp, model_lib=pdk.model_lib, devs=rows)
        name = f"op-{corner}-{temp:g}".replace("-", "_")
        jobs.append((deck, Path(workdir) / name, name))
    results = run_many(jobs, pdk, workers=workers)
    out: list[Row | None] = [None] * len(devs)
    for idx, res in zip(groups.values(), results):
        if isinstance(res, Exception):
            raise TigmoError(f"direct operating point failed: {res}")
        for k, i in enumerate(idx):
            idv, gm, vth, gds = res[f"dev{k}"]
            out[i] = Row(devs[i], abs(idv), abs(gm), abs(vth), abs(gds))
    return out  # type: ignore[return-value]


def table_text(rows: list[Row]) -> str:
    lines = [f"{'dev':5} {'corner':6} {'T':>5} {'L':>6} {'W':>7} {'m':>3} {'VGS':>6} {'VSB':>5} "
             f"{'gm/ID':>6} {'ID':>9} {'dID%':>6} {'dgm%':>6} {'dVth mV':>8}"]
    for r in rows:
        d = r.dev
        lines.append(f"{d.device:5} {d.corner:6} {d.temp:5.0f} {d.l:6.3g} {d.w:7.3g} {d.m:3d} "
                     f"{d.vgs:6.3f} {d.vsb:5.2f} {d.gm_id:6.1f} {d.id:9.3e} {100 * r.err_id:6.2f} "
                     f"{100 * r.err_gm:6.2f} {1000 * r.err_vth:8.2f}")
    return "\n".join(lines)
