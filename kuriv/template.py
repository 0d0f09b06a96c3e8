"""The row template (tech/row.toml): the numbers every row cell keeps."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from kuriv import ROOT

ROW_TOML = ROOT / "tech" / "row.toml"


class TemplateError(ValueError):
    """row.toml is missing, unreadable or incomplete, or its numbers do not fit together."""


# kit rules that the row's numbers must keep
M1_W_UM = 0.16            # M1.a
M1_SPACE_UM = 0.18        # M1.b
CUT_SPACE_UM = 0.18       # Cnt.b
CUT_ENC_ACTIV_UM = 0.07   # Cnt.c
M1_END_UM = 0.05          # M1.c1
VIA1_UM = 0.19            # V1.a
VIA1_M1_SIDE_UM = 0.01    # V1.c
VIA1_PAD_HALF_UM = 0.105  # half the kit's Via1_XY Metal1 pad across the track
VIA1_PAD_ALONG_UM = 0.29  # the kit's Via1_YY Metal1 pad along a pin strip (V1.c1 at both ends)
FET_TO_TAP_UM = 0.33      # pSD.j and pSD.c1: a device row's diffusion to the tap Activ
NW_TAP_ENC_UM = 0.24      # NW.e
NW_SUB_TAP_UM = 0.24      # NW.f
EPS_UM = 1e-6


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
    pin_width_um: float
    pin_min_whole_vias: int

    def usable_tracks(self) -> list[float]:
        """Horizontal tracks where a Via1 with its Metal1 ends keeps M1.b to both rails."""
        p, half_rail = self.track_y_pitch_um, self.rail_width_um / 2
        out = []
        for j in range(1, int(self.height_um / p) + 1):
            y = round(j * p, 3)
            if (y - VIA1_PAD_HALF_UM >= half_rail + M1_SPACE_UM - EPS_UM
                    and y + VIA1_PAD_HALF_UM <= self.height_um - half_rail - M1_SPACE_UM + EPS_UM):
                out.append(y)
        return out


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
        elif f.name in ("pin_min_tracks", "pin_min_whole_vias"):
            if not isinstance(raw, int) or isinstance(raw, bool) or raw < 1:
                raise TemplateError(f"row.toml: {f.name} must be a whole number >= 1, got {raw!r}")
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
    for relation, holds in relations(row):
        if not holds:
            raise TemplateError(f"row.toml: {path}: {relation}")
    return row


def relations(r: Row) -> list[tuple[str, bool]]:
    """What the drawing assumes of the row, from the VSS rail up to the NWell's top, each with
    whether it holds."""
    half_tap, half_rail, e = r.tap_activ_height_um / 2, r.rail_width_um / 2, EPS_UM
    first_contact_m1_um = half_tap + FET_TO_TAP_UM + CUT_ENC_ACTIV_UM - M1_END_UM
    ratio = r.site_width_um / r.pin_track_x_pitch_um
    return [
        ("tap cut inside the tap strip with Cnt.c: tap_cut_um + 0.14 <= tap_activ_height_um",
         r.tap_cut_um + 2 * CUT_ENC_ACTIV_UM <= r.tap_activ_height_um + e),
        ("tap cuts of abutted cells keep Cnt.b: tap_cut_pitch_um - tap_cut_um >= 0.18",
         r.tap_cut_pitch_um - r.tap_cut_um >= CUT_SPACE_UM - e),
        ("tap cuts on every site: tap_cut_pitch_um == site_width_um and "
         "tap_cut_um / 2 <= tap_cut_x0_um <= site_width_um - tap_cut_um / 2",
         abs(r.tap_cut_pitch_um - r.site_width_um) <= e
         and r.tap_cut_um / 2 - e <= r.tap_cut_x0_um <= r.site_width_um - r.tap_cut_um / 2 + e),
        ("pSD band over the VSS tap strip: psd_band_lo_um covers -tap_activ_height_um / 2 .. "
         "tap_activ_height_um / 2",
         r.psd_band_lo_um[0] <= -half_tap + e and r.psd_band_lo_um[1] >= half_tap - e),
        (f"rail clear of the NMOS contacts' Metal1 by M1.b: rail_width_um / 2 + 0.18 <= "
         f"{first_contact_m1_um:.3f}",
         half_rail + M1_SPACE_UM <= first_contact_m1_um + e),
        (f"at least pin_min_tracks horizontal tracks where a Via1 keeps M1.b to both rails "
         f"(has {len(r.usable_tracks())})",
         len(r.usable_tracks()) >= r.pin_min_tracks),
        ("NWell clear of the VSS tap strip by NW.f: nwell_y_lo_um >= tap_activ_height_um / 2 + 0.24",
         r.nwell_y_lo_um >= half_tap + NW_SUB_TAP_UM - e),
        ("in order: psd_band_lo_um top <= nwell_y_lo_um <= psd_band_hi_um bottom",
         r.psd_band_lo_um[1] <= r.nwell_y_lo_um + e <= r.psd_band_hi_um[0] + 2 * e),
        ("pSD band of the PMOS row below the VDD tap strip: psd_band_hi_um top <= height_um - "
         "tap_activ_height_um / 2",
         r.psd_band_hi_um[1] <= r.height_um - half_tap + e),
        ("NWell over the VDD tap strip by NW.e: nwell_y_hi_um >= height_um + tap_activ_height_um / 2 + 0.24",
         r.nwell_y_hi_um >= r.height_um + half_tap + NW_TAP_ENC_UM - e),
        ("pin tracks on the site grid: site_width_um is a whole number of pin_track_x_pitch_um",
         abs(ratio - round(ratio)) <= e and round(ratio) >= 1),
        ("pin_min_whole_vias <= pin_min_tracks", r.pin_min_whole_vias <= r.pin_min_tracks),
        ("a Via1 across a pin with V1.c: pin_width_um >= 0.21",
         r.pin_width_um >= VIA1_UM + 2 * VIA1_M1_SIDE_UM - e),
        ("pins on neighbouring tracks keep M1.b: pin_width_um <= pin_track_x_pitch_um - 0.18",
         r.pin_width_um <= r.pin_track_x_pitch_um - M1_SPACE_UM + e),
    ]
