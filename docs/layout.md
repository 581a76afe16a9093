# Layout generators and layout checks

Everything is drawn by Tigmo in `klayout.db` (the kit's PCells do not load). Layer numbers and
rule values live only in `src/tigmo/layout/tech.py` and are looked up by name
(`SKY130.layer("met1")`, `SKY130.rule("poly.space")`); geometry is integer nanometres on the
5 nm grid. Every generator returns a `Block`: the cell, the flat SPICE subcircuit it claims
(`Block.netlist()`, so LVS compares against the same source), its ports, and the claims the
checks verify (guard rings, matched groups). `Block.write(dir)` writes `<name>.gds`,
`<name>.spice` and `<name>.claims.json`; all of it goes under `build/` (git-ignored).

## Generators (`tigmo.layout`)
| function | what |
|---|---|
| `mos.mos(kind, w, l, nf=1, name=None, layout=None)` | nfet/pfet_01v8, `nf` fingers; G met1 bar above, S met1 bar below, D met2 bar |
| `res.res_xhigh(w, l, name=None, layout=None)` | one res_xhigh_po segment, 0.19 x 2.0 um head slots; ports R0/R1 |
| `pnp.pnp_unit(name, layout=None)` | W3p40L3p40 vertical PNP: emitter, n+ base ring, p+ collector ring |
| `guard_ring.guard_ring(b, inner, kind, net, width=290, nwell=True, label=True)` | closed p+ or n+ ring, contacted and strapped on met1 |
| `via.via_stack(b, cx, cy, lo, hi)`, `via.cut_row(...)`, `via.wire(...)` | contacts li..met3, cut arrays, wires |
| `cells.mos_cell / res_cell / pnp_cell` | a primitive in the ring that ties its body, nets labelled |
| `pnp_array.pnp_array(name, dummies=False)` | 1:8 array, unit E1 at the centre, E8 around (3 x 3), optional 16-unit dummy border |
| `common_centroid.cc_mos(kind, w, l, nf, pattern, nets, bulk, dummies=True, name)` | common-centroid rows (e.g. `("ABBA","BAAB")`), dummies at row ends, ring round |
| `common_centroid.mirror(...)`, `common_centroid.diff_pair(...)` | 1:N mirror (ratio = letter counts, e.g. `("BBABB",)`), differential pair |
| `resistors.res_array(w, l, pattern, nets, bulk, dummies, common_centroid, name)` | ratioed segments ("BBAABB", "ABAB"), chained per letter |
| `router.route(b, pins, channels, spine_x) -> RouteReport` | channel router: met2 tracks, met3 verticals, met3 spines; reports nets it could not route |

Conventions worth knowing:
- **res_xhigh_po L**: the generator's `l` is the SPICE `L` and the poly-resistor marker
  length (between the inner edges of the head slots); Magic reports exactly that (its body plus
  0.08 um per head). At the kit's fixed widths (0.35, 0.69, 1.41, 2.85, 5.73 um) Magic extracts
  `sky130_fd_pr__res_xhigh_po_0p35` etc. with L only, a name the ngspice models do not define;
  the generator then claims that name. **Use another width (0.5, 1.0 um ...) for resistors that
  simulations describe as `sky130_fd_pr__res_xhigh_po W= L=`.**
- MOS: one SPICE device per finger (netgen merges parallel fingers); body pin `B` comes from
  the ring around the device or array.
- PNP units abut on shared collector rings (pitch 6.41 um); n-wells of neighbours are 1.27 um
  apart. Bases are joined on met2, E8 on met2/met3, E1 leaves on met3 from the top.
- Matched arrays stand on a fixed pitch with three routing slots per unit (S, G, D), so every
  unit gets the same via stacks and verticals; track lengths differ between nets.

## Checks (`tigmo.verify`)
Every check returns a `CheckResult` (check, passed, count, first errors, runtime, details) and
raises a one-line `TigmoError` if its tool is missing.
- `klayout_drc(gds, top, workdir, pdk)`: `sky130A_mr.drc` with feol, beol, offgrid; counts per rule.
- `magic_drc(gds, top, workdir, pdk)`: `drc(full)`, euclidean, in its own Magic call.
- `magic_extract(gds, top, workdir, pdk)`: `extract do local`, `extract all`, `ext2spice lvs`.
- `netgen_lvs(layout_spice, schematic_spice, top, workdir, pdk)`: pass = final "Circuits match
  uniquely", no property errors, pins matched.
- `guard_ring_check(gds, top, claims)`: each ring a closed tap+implant band around its region,
  licons on all four sides with no gap over 1 um, li over the licons, met1 over the whole band
  with mcons, the strap's net (connectivity li..met3 with the pin texts) named as claimed,
  n-well under n+ rings.
- `symmetry_check(gds, top, claims, tol_um=0.005)`: group centroids coincide within one grid
  step; the row-by-row letter order equals the claimed pattern.
- `signoff(block, workdir, pdk)` / `signoff_files(...)`: all of the above, the three tool chains
  in parallel (KLayout on the hierarchical GDS, Magic on a flattened copy).
- `faults`: `move_instance`, `short_nets`, `poly_too_close`, `delete_ring` write defective copies.

`make drc` (or `python -m tigmo.verify [names]`) signs off the standard set into
`build/layout/`; `make layout-test` runs the layout tests (pytest marker `layout`).

## Measured results
All generators in the standard set and in the tests: 0 KLayout DRC items, 0 Magic `drc(full)`
errors, LVS "Circuits match uniquely" without property errors, rings and symmetry pass. The
four planted faults are each caught: PNP unit moved 100 nm (symmetry: the E8 centroid 12.5 nm off),
G-OUT met2 short in a mirror (LVS: netlists do not match), poly 150 nm from poly (KLayout
poly.2), ring deleted (ring check: no closed p+ tap band).

### Run times, largest generator (`pnp_1x8_dummies`: 25 PNP units, 32.6 x 32.6 um)
Measured on 2 cores (`taskset -c 0,1`) with magic 8.3, netgen 1.5, klayout 0.30:
| step | tools one at a time | three chains in parallel |
|---|---|---|
| KLayout DRC (`sky130A_mr.drc`, feol+beol+offgrid, 1 thread) | 5.0 s | 5.9 s |
| Magic DRC `drc(full)` | 1.8 s | 2.8 s |
| Magic extraction + ext2spice | 0.8 s | 1.5 s |
| netgen LVS | < 0.1 s | 0.1 s |
| ring check (Python, connectivity) | 1.2 s | 2.0 s |
| whole sign-off, generation included | 7.7 s | 6.0 s |

KLayout's deck costs about 4 s even on a small cell (start-up and rule set), so it sets the
floor. The layout test suite (25 tests) takes about 70 s on 2 cores.
