# ----------------------------------------------------------------------------
# template.py   loads and checks the template rule file
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path(__file__).resolve().parents[2] / "tech" / "template.toml"


class TemplateError(Exception):
    pass


# ---- schema ----------------------------------------------------------------

LENGTH, AREA, COUNT, TEXT, RANGE, NAMES = "length", "area", "count", "text", "range", "names"

SCHEMA = {
    "row": {"height": LENGTH, "tracks": COUNT, "track_pitch": LENGTH, "track_offset": LENGTH},
    "site": {"name": TEXT, "width": LENGTH, "height": LENGTH, "class": TEXT, "symmetry": TEXT},
    "grid": {"manufacturing": LENGTH, "vertical_track_pitch": LENGTH,
             "vertical_track_offset": LENGTH},
    "rails": {"layer": TEXT, "width": LENGTH, "li1_width": LENGTH, "mcon_pitch": LENGTH,
              "free_tracks": RANGE},
    "pins": {"layer": TEXT, "min_width": LENGTH, "min_crossings": COUNT},
    "wells": {"nwell_bottom": LENGTH, "nwell_overhang": LENGTH, "implant_boundary": LENGTH,
              "implant_overhang": LENGTH, "lvtn_top": LENGTH},
    "markers": {"standard_cell": TEXT, "boundary": TEXT},
    "devices": {"pull_up": TEXT, "pull_down": TEXT, "length": LENGTH, "min_width": LENGTH,
                "gate_gap": LENGTH, "diff_bottom": LENGTH, "diff_top": LENGTH,
                "diff_margin": LENGTH},
    "keepers": {"max_length": LENGTH, "max_stack": COUNT},
    "taps": {"cell": TEXT, "latchup_reach": LENGTH, "flow_tap_distance": LENGTH},
    "fills": {"cells": NAMES},
    "routing": {"tech_lef": TEXT, "bottom_layer": TEXT, "top_layer": TEXT,
                "pin_vertical": TEXT, "pin_horizontal": TEXT,
                **{f"met{n}_{key}": LENGTH for n in range(2, 6) for key in ("offset", "pitch")}},
    "power": {"strap_layer": TEXT, "strap_width": LENGTH, "strap_pitch": LENGTH,
              "strap_offset": LENGTH},
    "rules": None,  # every entry is a length
}


# ---- loaded template -------------------------------------------------------

@dataclass(frozen=True)
class Section:
    title: str
    values: dict

    def __getattr__(self, key):
        try:
            return self.values[key]
        except KeyError:
            raise AttributeError(f"template has no {self.title}.{key}") from None


class Template:
    """Values of the rule file, lengths in integer nanometres."""

    def __init__(self, sections: dict[str, dict], path: Path):
        self.path = path
        self.sections = {name: Section(name, values) for name, values in sections.items()}

    def __getattr__(self, name):
        sections = self.__dict__.get("sections", {})
        if name in sections:
            return sections[name]
        raise AttributeError(f"template has no section {name}")

    # derived heights
    @property
    def ndiff_top(self) -> int:
        return self.wells.nwell_bottom + self.rules.nwell_pdiff_enclosure - self.devices.gate_gap

    @property
    def pdiff_bottom(self) -> int:
        return self.wells.nwell_bottom + self.rules.nwell_pdiff_enclosure

    @property
    def gate_contact_y(self) -> int:
        """Centre of the gate contact band, as close to ndiff as licon.14 allows."""
        return self.ndiff_top + self.rules.poly_licon_diff_spacing + self.rules.licon_size // 2

    def widths_at(self, nwell_bottom: int) -> tuple[int, int]:
        """nfet and pfet width of a full-height finger for a given nwell edge."""
        pdiff_bottom = nwell_bottom + self.rules.nwell_pdiff_enclosure
        ndiff_top = pdiff_bottom - self.devices.gate_gap
        return ndiff_top - self.devices.diff_bottom, self.devices.diff_top - pdiff_bottom

    @property
    def nfet_width(self) -> int:
        return self.widths_at(self.wells.nwell_bottom)[0]

    @property
    def pfet_width(self) -> int:
        return self.widths_at(self.wells.nwell_bottom)[1]

    def track_y(self, k: int) -> int:
        return self.row.track_offset + k * self.row.track_pitch

    def track_x(self, j: int) -> int:
        return self.grid.vertical_track_offset + j * self.grid.vertical_track_pitch

    @property
    def free_track_ys(self) -> list[int]:
        first, last = self.rails.free_tracks
        return [self.track_y(k) for k in range(first, last + 1)]

    # taps
    @property
    def tap_contact_width(self) -> int:
        return self.rules.licon_size

    @property
    def tap_pitch_sites(self) -> int:
        """Largest tap pitch, in sites, that keeps every diffusion within reach.

        The farthest diffusion point lies midway between the contacts of two
        neighbouring taps, so (pitch * site - contact) / 2 <= reach.
        """
        reach = self.taps.latchup_reach
        return (2 * reach + self.tap_contact_width) // self.site.width

    @property
    def tap_pitch(self) -> int:
        return self.tap_pitch_sites * self.site.width


# ---- loading ---------------------------------------------------------------

def to_nm(value, where: str, grid_nm: int | None) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{where}: expected a length in um, got {value!r}")
    if not math.isfinite(value) or value < 0:
        raise TemplateError(f"{where}: length {value!r} is not a finite positive number")
    nm = value * 1000.0
    rounded = round(nm)
    if abs(nm - rounded) > 1e-6:
        raise TemplateError(f"{where}: {value} um is not a whole number of nanometres")
    if grid_nm and rounded % grid_nm:
        raise TemplateError(f"{where}: {value} um is off the {grid_nm} nm manufacturing grid "
                            f"by {rounded % grid_nm} nm")
    return int(rounded)


def convert(section: str, key: str, value, kind: str, grid_nm: int | None):
    where = f"{section}.{key}"
    if kind == LENGTH:
        return to_nm(value, where, grid_nm)
    if kind == AREA:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise TemplateError(f"{where}: expected an area in um2, got {value!r}")
        nm2 = value * 1e6
        if abs(nm2 - round(nm2)) > 1e-3:
            raise TemplateError(f"{where}: {value} um2 is not a whole number of nm2")
        return int(round(nm2))
    if kind == COUNT:
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise TemplateError(f"{where}: expected a positive whole number, got {value!r}")
        return value
    if kind == TEXT:
        if not isinstance(value, str) or not value:
            raise TemplateError(f"{where}: expected text, got {value!r}")
        return value
    if kind == RANGE:
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) for v in value)
                or value[0] > value[1]):
            raise TemplateError(f"{where}: expected [first, last] track numbers, got {value!r}")
        return tuple(value)
    if kind == NAMES:
        if (not isinstance(value, list) or not value
                or not all(isinstance(v, str) and v for v in value)):
            raise TemplateError(f"{where}: expected a list of names, got {value!r}")
        return tuple(value)
    raise TemplateError(f"{where}: unknown kind {kind}")


def load(path: str | Path = DEFAULT) -> Template:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"cannot read template {path}: {error.strerror}") from None
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None

    for name in SCHEMA:
        if not isinstance(raw.get(name), dict):
            raise TemplateError(f"{path}: missing section [{name}]")
    try:
        grid_nm = to_nm(raw["grid"].get("manufacturing"), "grid.manufacturing", None)
    except TemplateError as error:
        raise TemplateError(f"{path}: {error}") from None
    if grid_nm == 0:
        raise TemplateError(f"{path}: grid.manufacturing must not be zero")

    sections: dict[str, dict] = {}
    try:
        for name, values in raw.items():
            if not isinstance(values, dict):
                raise TemplateError(f"{name}: expected a section")
            schema = SCHEMA.get(name)
            converted = {}
            if schema is not None:
                for key in schema:
                    if key not in values:
                        raise TemplateError(f"{name}.{key}: missing")
            for key, value in values.items():
                if isinstance(value, dict):
                    converted[key] = {k: convert(f"{name}.{key}", k, v,
                                                 TEXT if isinstance(v, str) else LENGTH, grid_nm)
                                      for k, v in value.items()}
                    continue
                if schema is None:
                    kind = AREA if key.endswith("_area") else LENGTH
                elif key in schema:
                    kind = schema[key]
                else:
                    raise TemplateError(f"{name}.{key}: unknown key")
                converted[key] = convert(name, key, value, kind, grid_nm)
            sections[name] = converted
    except TemplateError as error:
        raise TemplateError(f"{path}: {error}") from None

    template = Template(sections, path)
    problems = consistency(template)
    if problems:
        raise TemplateError(f"{path}: " + "; ".join(problems))
    return template


# ---- consistency -----------------------------------------------------------

def consistency(t: Template) -> list[str]:
    rules, wells, devices = t.rules, t.wells, t.devices
    problems = []

    def need(condition: bool, text: str):
        if not condition:
            problems.append(text)

    need(t.row.height == t.row.tracks * t.row.track_pitch,
         f"row.height {t.row.height} nm is not {t.row.tracks} tracks of {t.row.track_pitch} nm")
    need(t.row.track_offset * 2 == t.row.track_pitch, "row.track_offset is not half a track")
    need(t.site.height == t.row.height, "site.height differs from row.height")
    need(t.grid.vertical_track_pitch == t.site.width, "vertical track pitch differs from the site")
    need(t.grid.vertical_track_offset * 2 == t.site.width, "vertical tracks are not site centres")

    half_rail = t.rails.width // 2
    first, last = t.rails.free_tracks
    need(0 <= first and last < t.row.tracks, "rails.free_tracks outside the row")
    need(t.track_y(first) - rules.met1_width // 2 - half_rail >= rules.met1_spacing,
         "first free track too close to VGND")
    need(t.track_y(first - 1) - rules.met1_width // 2 - half_rail < rules.met1_spacing,
         "the track below the first free one is also free")
    need(t.row.height - half_rail - t.track_y(last) - rules.met1_width // 2 >= rules.met1_spacing,
         "last free track too close to VPWR")
    need(t.pins.min_crossings <= last - first + 1,
         f"pins.min_crossings {t.pins.min_crossings} exceeds the {last - first + 1} free tracks")

    need(devices.min_width >= rules.diff_width, "devices.min_width below diff width")
    need(t.nfet_width >= devices.min_width, f"nfet region {t.nfet_width} nm is below min_width")
    need(t.pfet_width >= devices.min_width, f"pfet region {t.pfet_width} nm is below min_width")
    need(wells.nwell_bottom - t.ndiff_top >= rules.nwell_ndiff_spacing,
         "nwell lower edge too close to ndiff")
    need(wells.implant_boundary - t.ndiff_top >= rules.implant_enclosure,
         "implant boundary too close to ndiff")
    need(t.pdiff_bottom - wells.implant_boundary >= rules.implant_enclosure,
         "implant boundary too close to pdiff")
    need(wells.lvtn_top - t.ndiff_top >= rules.lvtn_gate_enclosure,
         "lvtn does not enclose the nfet gates")
    need(wells.lvtn_top <= wells.implant_boundary, "lvtn reaches above the implant boundary")
    need(wells.implant_boundary - t.gate_contact_y - rules.licon_size // 2
         >= rules.poly_licon_psdm_spacing, "gate contacts too close to psdm")
    need(2 * wells.implant_overhang >= rules.implant_width,
         "implant overhang leaves a band narrower than the implant width")
    need(devices.gate_gap >= 2 * rules.poly_licon_diff_spacing + rules.licon_size,
         "gate gap cannot hold a gate contact")
    need(devices.diff_bottom - rules.poly_endcap >= rules.poly_spacing // 2,
         "poly end cap too close to VGND edge")
    need(t.row.height - devices.diff_top - rules.poly_endcap >= rules.poly_spacing // 2,
         "poly end cap too close to VPWR edge")
    need(2 * devices.diff_margin >= rules.diff_spacing, "diff margin below half diff spacing")
    need(t.taps.flow_tap_distance + t.tap_contact_width <= t.taps.latchup_reach,
         "flow tap distance leaves row starts beyond latch-up reach")
    need(t.tap_pitch_sites >= 1, "latch-up reach shorter than one site")

    # keepers
    for cell, keeper in t.keepers.values.items():
        if not isinstance(keeper, dict):
            continue
        missing = sorted(set(KEEPER_KEYS) - set(keeper))
        unknown = sorted(set(keeper) - set(KEEPER_KEYS))
        need(not missing, f"keepers.{cell}: missing {', '.join(missing)}")
        need(not unknown, f"keepers.{cell}: unknown key {', '.join(unknown)}")
        for key in KEEPER_KEYS:
            value = keeper.get(key)
            if not isinstance(value, int):
                continue
            if key.endswith("_length"):
                need(devices.length <= value <= t.keepers.max_length,
                     f"keepers.{cell}.{key} {value} nm lies outside {devices.length} to "
                     f"{t.keepers.max_length} nm")
            else:
                need(value >= devices.min_width,
                     f"keepers.{cell}.{key} {value} nm is below devices.min_width")
    return problems


KEEPER_KEYS = ("nfet_width", "nfet_length", "pfet_width", "pfet_length")
