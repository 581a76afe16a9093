"""JSON round trip of the blocks' frozen parameter dataclasses (one place for both blocks).

A `Params` is a frozen dataclass whose fields are plain values or small frozen dataclasses
(Mos, Res, Cap, ...). `dump` writes it; `load` rebuilds it, turning each field whose annotated
type is named in `parts` back into that class."""
from __future__ import annotations

import json
from dataclasses import asdict, fields

from tigmo import TigmoError


def dump(obj) -> str:
    return json.dumps(asdict(obj), indent=1)


def load(cls, text: str, parts: dict):
    raw = json.loads(text)
    kinds = {f.name: f.type for f in fields(cls)}
    unknown = sorted(set(raw) - set(kinds))
    if unknown:
        raise TigmoError(f"{cls.__module__}.{cls.__name__}: unknown field(s) {', '.join(unknown)} in the sizing file")
    return cls(**{k: parts[kinds[k]](**v) if kinds[k] in parts else v for k, v in raw.items()})
