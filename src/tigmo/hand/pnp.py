"""The one simulated input to the hand analysis: V_EB of the sky130 pnp_05v5 unit at a given bias."""
from __future__ import annotations

from pathlib import Path

from tigmo.pdk import PNP_UNIT, Pdk
from tigmo.spice import render, run_deck

DECK = """* V_EB of {{ pnp }} (unit and 1:{{ n }}) at {{ ie }} A per device, swept over temperature
.lib {{ lib }} {{ corner }}
I1 0 e1 {{ ie }}
X1 0 0 e1 {{ pnp }}
I2 0 e2 {{ ie }}
{% for k in range(n) %}X2_{{ k }} 0 0 e2 {{ pnp }}
{% endfor %}
.control
foreach t {{ temps | join(' ') }}
  set temp=$t
  op
  let veb1 = v(e1)
  let veb2 = v(e2)
  echo "@@ temp $t"
  echo "@@ veb1 $&veb1"
  echo "@@ veb2 $&veb2"
end
echo "@@ done 1"
.endc
.end
"""


def pnp_veb(pdk: Pdk, workdir: Path, ie: float = 1e-6, temps=(-40.0, 26.85, 125.0),
            n: int = 8, corner: str = "tt") -> dict[str, list[float]]:
    """V_EB of a single unit and of the n-unit device (each unit at ie) per temperature, in V."""
    deck = render(DECK, lib=pdk.model_lib, corner=corner, pnp=PNP_UNIT, ie=ie, n=n,
                  temps=[f"{t:g}" for t in temps])
    return run_deck(deck, workdir, pdk, name=f"pnp_veb_{corner}")
