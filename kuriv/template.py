"""The row template (tech/row.toml): the numbers every row cell keeps."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from kuriv import ROOT

ROW_TOML = ROOT / "tech" / "row.toml"


class TemplateError(ValueError):
    """row.toml is missing, unreadable or incomplete."""


@dataclass(frozen=True)
class Row:
    height_um: float
    site_width_um: float
    rail_width_um: float
    tap_activ_height_um: float
    tap_cut_um: float
    tap_cut_x0_um: float
    tap_cut_pitch_um: float
    nwell_y_lo_um: float
    nwell_y_hi_um: float
    nwell_overhang_um: float
    psd_band_lo_um: tuple[float, float]
    psd_band_hi_um: tuple[float, float]
    psd_overhang_um: float
    pin_track_x_pitch_um: float
    track_y_pitch_um: float
    pin_min_tracks: int


def _number(key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"row.toml: {key} must be a number, got {value!r}")
    return float(value)


def load(path: Path | str = ROW_TOML) -> Row:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise TemplateError(f"row.toml: cannot read {path}: {err.strerror}") from err
    try:
        doc = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise TemplateError(f"row.toml: {path} is not valid TOML: {err}") from err
    flat: dict = {}
    for section in doc.values():
        if not isinstance(section, dict):
            raise TemplateError(f"row.toml: {path}: every value belongs in a [section]")
        flat.update(section)
    values = {}
    for f in fields(Row):
        if f.name not in flat:
            raise TemplateError(f"row.toml: {path} has no {f.name}")
        raw = flat.pop(f.name)
        if f.name.startswith("psd_band"):
            if not (isinstance(raw, list) and len(raw) == 2):
                raise TemplateError(f"row.toml: {f.name} must be [y_lo, y_hi], got {raw!r}")
            lo, hi = (_number(f.name, v) for v in raw)
            if not lo < hi:
                raise TemplateError(f"row.toml: {f.name} must rise, got {raw!r}")
            values[f.name] = (lo, hi)
        elif f.name == "pin_min_tracks":
            if not isinstance(raw, int) or isinstance(raw, bool) or raw < 1:
                raise TemplateError(f"row.toml: pin_min_tracks must be a whole number >= 1, got {raw!r}")
            values[f.name] = raw
        else:
            v = _number(f.name, raw)
            if v <= 0:
                raise TemplateError(f"row.toml: {f.name} must be positive, got {raw!r}")
            values[f.name] = v
    if flat:
        raise TemplateError(f"row.toml: unknown keys {sorted(flat)}")
    row = Row(**values)
    if not row.nwell_y_lo_um < row.nwell_y_hi_um:
        raise TemplateError("row.toml: nwell_y_lo_um must lie below nwell_y_hi_um")
    return row
