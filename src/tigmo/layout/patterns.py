"""Common-centroid arrangements of matched units on a grid, found by search.

``arrange({"A": 8, "B": 8}, cols=4)`` returns rows (bottom to top) of letters in which every
letter's centroid is the grid centre; spare cells are 'D' (filler dummies), placed so that
they too are centred. The search starts from an evenly interleaved order (so the result stays
interdigitated) and swaps cells until the centroid error is zero; it is deterministic.
"""
from __future__ import annotations

import math
import random

from tigmo import TigmoError

FILL = "D"


def _error(grid: list[str], cols: int, rows: int) -> dict[str, list[int]]:
    """Per letter: [2*sum_x - n*(cols-1), 2*sum_y - n*(rows-1)] (zero when centred)."""
    acc: dict[str, list[int]] = {}
    for i, c in enumerate(grid):
        a = acc.setdefault(c, [0, 0, 0])
        a[0] += 2 * (i % cols)
        a[1] += 2 * (i // cols)
        a[2] += 1
    return {c: [a[0] - a[2] * (cols - 1), a[1] - a[2] * (rows - 1)] for c, a in acc.items()}


def _total(err: dict[str, list[int]]) -> int:
    return sum(abs(e[0]) + abs(e[1]) for e in err.values())


def _interleaved(counts: dict[str, int]) -> list[str]:
    """Letters spread evenly: each letter's k-th copy at (k + 0.5) / n of the way along."""
    keyed = [((k + 0.5) / n, -n, c) for c, n in counts.items() for k in range(n)]
    return [c for _, _, c in sorted(keyed)]


def feasible(counts: dict[str, int], cols: int, rows: int) -> bool:
    """Whether integer coordinates can centre every letter (odd counts need odd sides)."""
    return all((n * (cols - 1)) % 2 == 0 and (n * (rows - 1)) % 2 == 0 for n in counts.values() if n)


def arrange(counts: dict[str, int], cols: int, rows: int | None = None, seed: int = 1,
            max_steps: int = 20000) -> tuple[str, ...]:
    """Common-centroid rows for ``counts`` on a grid ``cols`` wide.

    Args:
        counts: letter -> number of units ('D' is reserved for fillers).
        cols: units per row.
        rows: number of rows (default: the fewest that hold the units; more are tried when
            the centroids cannot coincide).
        seed: seed of the deterministic perturbation used when the descent stalls.
        max_steps: swap budget.

    Returns:
        Rows bottom to top, each a string of ``cols`` letters.
    """
    if FILL in counts:
        raise TigmoError("letter 'D' is reserved for filler dummies")
    if cols < 1 or any(n < 1 for n in counts.values()):
        raise TigmoError(f"arrange needs cols >= 1 and positive counts (got {cols}, {counts})")
    total = sum(counts.values())
    r0 = rows or math.ceil(total / cols)
    for nrows in (range(r0, r0 + 3) if rows is None else (rows,)):
        n = nrows * cols
        if n < total:
            continue
        full = dict(counts)
        if n > total:
            full[FILL] = n - total
        if not feasible(full, cols, nrows):
            continue
        got = _search(full, cols, nrows, seed, max_steps)
        if got is not None:
            return tuple("".join(got[r * cols:(r + 1) * cols]) for r in range(nrows))
    raise TigmoError(f"no common-centroid arrangement of {counts} in rows of {cols}")


def _search(counts: dict[str, int], cols: int, rows: int, seed: int, max_steps: int) -> list[str] | None:
    grid = _interleaved(counts)
    if FILL in counts:  # fillers start at the ends (grid corners), not inside the array
        rest = [c for c in grid if c != FILL]
        nf = counts[FILL]
        grid = [FILL] * (nf // 2) + rest + [FILL] * (nf - nf // 2)
    rng = random.Random(seed)
    err = _error(grid, cols, rows)
    best = _total(err)
    n = len(grid)
    steps = 0
    while best and steps < max_steps:
        steps += 1
        move, gain = None, 0
        for i in range(n):
            for j in range(i + 1, n):
                a, b = grid[i], grid[j]
                if a == b:
                    continue
                dx, dy = 2 * (j % cols - i % cols), 2 * (j // cols - i // cols)
                ea, eb = err[a], err[b]
                new = (abs(ea[0] + dx) + abs(ea[1] + dy) + abs(eb[0] - dx) + abs(eb[1] - dy))
                old = abs(ea[0]) + abs(ea[1]) + abs(eb[0]) + abs(eb[1])
                if old - new > gain:
                    move, gain = (i, j), old - new
        if move is None:  # stalled: one random swap, then descend again
            i, j = rng.randrange(n), rng.randrange(n)
            move = (i, j)
        i, j = move
        grid[i], grid[j] = grid[j], grid[i]
        err = _error(grid, cols, rows)
        best = _total(err)
    return grid if best == 0 else None
