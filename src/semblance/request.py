"""The design request of uwb_lna, after the constraint tables (2 and 4) of the reference paper."""

from __future__ import annotations

from pathlib import Path
from typing import Any, Literal

from pydantic import BaseModel, ConfigDict, Field, ValidationError, field_validator, model_validator

from . import tomlfile
from .kit import pdk_root


class RequestError(ValueError):
    """A bad design request: the message names the file and the field."""


# The one kit the tool knows until the sky130 port.
KITS = ("ihp-sg13g2",)

# Least drawn length of the lv devices, rules Gat.a1 and Gat.a2 of the kit's DRC deck
# (libs.tech/klayout/tech/drc/docs/main_rules.md), also the low end of the models' valid range.
LV_L_MIN_M = 0.13e-6

# The lv devices' rated supply: the thin oxide's 1.2 V (the kit's README) within the +-10 %
# that the kit's own standard cells are characterised over (sg13g2_stdcell_slow_1p08V_125C.lib
# and fast_1p32V_m40C.lib). The lv model cards give 1.5 V as the largest drain-source voltage.
LV_VDD_V = (1.08, 1.32)


class _Table(BaseModel):
    # Strict so that a quoted number or a bool is refused rather than converted.
    model_config = ConfigDict(frozen=True, extra="forbid", strict=True, allow_inf_nan=False)


class Source(_Table):
    r_s_ohm: float = Field(ge=1.0, le=1000.0)
    l_p_h: float = Field(ge=1e-12, le=1e-7)  # bond wire, a bench element


class Supply(_Table):
    vdd_v: float

    @field_validator("vdd_v")
    @classmethod
    def _rated(cls, vdd_v: float) -> float:
        low, high = LV_VDD_V
        if not low <= vdd_v <= high:
            raise ValueError(f"{vdd_v:g} V lies outside {low:g} .. {high:g} V, the rated supply "
                             "of the kit's lv devices")
        return vdd_v


class Transistor(_Table):
    l_min_m: float = Field(le=10e-6)

    @field_validator("l_min_m")
    @classmethod
    def _drawable(cls, l_min_m: float) -> float:
        if l_min_m < LV_L_MIN_M:
            raise ValueError(f"{l_min_m * 1e6:g} um is below {LV_L_MIN_M * 1e6:g} um, the least "
                             "length of the kit's lv devices")
        return l_min_m


class Band(_Table):
    f_lo_hz: float = Field(ge=1e6, le=1e12)
    f_hi_hz: float = Field(ge=1e6, le=1e12)

    @model_validator(mode="after")
    def _ordered(self) -> Band:
        if not self.f_lo_hz < self.f_hi_hz:
            raise ValueError(f"f_lo_hz = {self.f_lo_hz:g} must lie below "
                             f"f_hi_hz = {self.f_hi_hz:g}")
        return self


class Spec(_Table):
    gain_min_db: float = Field(ge=0.0, le=40.0)
    s11_max_db: float = Field(ge=-40.0, le=-1.0)
    nf_max_db: float = Field(ge=0.0, le=20.0)
    nf_frequency_hz: float = Field(ge=1e6, le=1e12)
    power_max_w: float = Field(ge=1e-6, le=1.0)


class Load(_Table):
    c_load_f: float = Field(ge=1e-16, le=1e-11)


class Corner(_Table):
    name: str = Field(min_length=1)
    process: Literal["tt", "ss", "ff"]
    temp_c: float = Field(ge=-60.0, le=200.0)
    res: Literal["typ", "bcs", "wcs"]
    cap: Literal["typ", "bcs", "wcs"]
    binding: bool


class DesignRequest(_Table):
    kit: str
    cell: str = Field(min_length=1)
    source: Source
    supply: Supply
    transistor: Transistor
    band: Band
    spec: Spec
    load: Load
    corner: tuple[Corner, ...] = Field(min_length=1, strict=False)

    @field_validator("kit")
    @classmethod
    def _installed(cls, kit: str) -> str:
        if kit not in KITS:
            raise ValueError(f"'{kit}' is not supported, this release designs on "
                             f"{', '.join(KITS)} only")
        folder = pdk_root() / kit
        if not folder.is_dir():
            raise ValueError(f"'{kit}' is not installed (no folder {folder})")
        return kit

    # These errors carry their own dotted path, because pydantic places them on the whole request.
    @model_validator(mode="after")
    def _consistent(self) -> DesignRequest:
        frequency = self.spec.nf_frequency_hz
        if not self.band.f_lo_hz <= frequency <= self.band.f_hi_hz:
            raise ValueError(f"spec.nf_frequency_hz: {frequency:g} lies outside the band "
                             f"{self.band.f_lo_hz:g} .. {self.band.f_hi_hz:g}")

        seen: set[str] = set()
        for index, corner in enumerate(self.corner):
            if corner.name in seen:
                raise ValueError(f"corner[{index}].name: '{corner.name}' is used twice")
            seen.add(corner.name)

        if "tt" not in (c.name for c in self.binding_corners):
            raise ValueError("corner: the binding corners must include tt")
        return self

    @property
    def binding_corners(self) -> tuple[Corner, ...]:
        return tuple(c for c in self.corner if c.binding)

    @property
    def crossings(self) -> tuple[Corner, ...]:
        return tuple(c for c in self.corner if not c.binding)


def _where(loc: tuple[int | str, ...]) -> str:
    text = ""
    for part in loc:
        text += f"[{part}]" if isinstance(part, int) else (f".{part}" if text else str(part))
    return text


def _problem(error: dict[str, Any]) -> str:
    kind = error["type"]
    if kind == "missing":
        return "missing field"
    if kind == "extra_forbidden":
        return "unknown field"
    if kind == "value_error":
        return str(error["ctx"]["error"])
    shown = error.get("input")
    if kind == "greater_than_equal":
        return f"{shown:g} is below {error['ctx']['ge']:g} (a unit slip?)"
    if kind == "less_than_equal":
        return f"{shown:g} is above {error['ctx']['le']:g} (a unit slip?)"
    return f"{shown!r}: {error['msg'].lower()}"


def load(path: str | Path) -> DesignRequest:
    """Reads a design request; any fault names the file and the field."""
    path = Path(path)
    data = tomlfile.read(path, RequestError, "no such design request")

    try:
        return DesignRequest.model_validate(data)
    except ValidationError as e:
        lines = []
        for error in e.errors():
            where = _where(error["loc"])
            problem = _problem(error)
            lines.append(f"{path}: {where}: {problem}" if where else f"{path}: {problem}")
        raise RequestError("\n".join(lines)) from None
