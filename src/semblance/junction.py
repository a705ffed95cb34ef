"""The wells' junction capacitance on BODY, by hand from the kit's diode cards, since signoff's
extracted netlist (Magic) holds no diode between the wells and what lies around them.

BODY carries two wells of the input pair:
- MN's p-well, inside the isolbox, against the isolbox's n-region, which is tied to VDD: the
  isolbox card's dpwdnw (dincaparea_mod), reverse-biased by VDD - V(BODY);
- MP's n-well, on nBuLay, against the p-substrate at VSS: the isolbox card's ddnwpsub
  (doutcaparea_mod and doutcapcorner_mod), reverse-biased by V(BODY).
Their areas and perimeters are read from the pair's drawn NWell in the GDS that signoff extracted:
the isolbox draws its n-region as an NWell ring whose hole is the p-well, and MP's n-well is the
other NWell of the pair.
"""

from __future__ import annotations

import hashlib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import guard_ring, kit as kitcards

PAIR_CELL = "input_pair"
NWELL = (31, 0)
NBULAY = (32, 0)
TOLERANCE = 0.10  # the hand figure against ngspice on the same card: a factor of 2 is far outside


class JunctionError(ValueError):
    """A GDS whose wells cannot be read, or a figure that cannot be made."""


@dataclass(frozen=True)
class Well:
    area_um2: float  # the junction's area, as the card counts it
    perimeter_um: float
    l_um: float  # the card's l and w for this well (the isolbox: its outer edge)
    w_um: float


@dataclass(frozen=True)
class PairWells:
    mn_pwell: Well  # the isolbox's hole
    mp_nwell: Well
    mp_nbl_cover: float  # the part of MP's n-well over nBuLay


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _layout(path: Path) -> db.Layout:
    return guard_ring.read(Path(path), JunctionError, "well junction")


def _region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def pair_wells(gds: Path) -> PairWells:
    """MN's p-well and MP's n-well of the input pair, from its merged NWell: one piece with a
    hole (the isolbox's ring round MN's p-well) and one without (MP's n-well, a rectangle)."""
    layout = _layout(gds)
    pair = layout.cell(PAIR_CELL)
    if pair is None:
        raise JunctionError(f"{gds}: no cell {PAIR_CELL}")
    dbu = layout.dbu
    pieces = list(_region(layout, pair, NWELL).each())
    rings = [p for p in pieces if p.holes() > 0]
    solid = [p for p in pieces if p.holes() == 0]
    if len(rings) != 1 or rings[0].holes() != 1 or len(solid) != 1:
        raise JunctionError(f"{gds}: {PAIR_CELL} has {len(rings)} NWell rings and {len(solid)} plain "
                            "NWell pieces; one isolbox ring (MN) and one n-well (MP) are expected")
    ring, nwell = rings[0], solid[0]

    hole = db.Polygon(list(ring.each_point_hole(0)))
    outer = ring.bbox()
    if hole.area() != hole.bbox().area():
        raise JunctionError(f"{gds}: the isolbox's p-well is not a rectangle")
    if nwell.area() != nwell.bbox().area():
        raise JunctionError(f"{gds}: MP's n-well is not a rectangle, which the card's l and w assume")
    mn = Well(area_um2=hole.area() * dbu * dbu, perimeter_um=hole.perimeter() * dbu,
              l_um=outer.width() * dbu, w_um=outer.height() * dbu)
    mp = Well(area_um2=nwell.area() * dbu * dbu, perimeter_um=nwell.perimeter() * dbu,
              l_um=nwell.bbox().width() * dbu, w_um=nwell.bbox().height() * dbu)
    covered = (_region(layout, pair, NBULAY) & db.Region(nwell)).area()
    return PairWells(mn, mp, covered / nwell.area())


def body_junction(wells: PairWells, v_body_v: float, vdd_v: float,
                  kit: str = "ihp-sg13g2", v_mp_well_v: float | None = None) -> dict[str, float]:
    """The junction capacitance on BODY at its DC voltage v_body_v, tt (the cards' tnom). Under
    forward body bias v_body_v is MN's p-well (BN) and v_mp_well_v MP's n-well (BP)."""
    if v_mp_well_v is None:
        nets, v_mp = (("BODY", v_body_v),), v_body_v
    else:
        nets, v_mp = (("BN", v_body_v), ("BP", v_mp_well_v)), v_mp_well_v
    for name, v in nets:
        if not 0 < v < vdd_v:
            raise JunctionError(f"{name} at {v:g} V is not between VSS and VDD ({vdd_v:g} V): "
                                "a junction would be forward-biased")
    mn_reverse, mp_reverse = vdd_v - v_body_v, v_mp
    mn = kitcards.junction_f(kitcards.isolbox_pwell(kit), wells.mn_pwell.area_um2,
                             wells.mn_pwell.perimeter_um, mn_reverse)
    mp = kitcards.junction_f(kitcards.nwell_psub(kit), wells.mp_nwell.area_um2,
                             wells.mp_nwell.perimeter_um, mp_reverse)
    return {"mn_reverse_v": mn_reverse, "mp_reverse_v": mp_reverse,
            "mn_junction_f": mn, "mp_junction_f": mp, "body_junction_f": mn + mp}


def agrees(hand_f: float, simulated_f: float, tolerance: float = TOLERANCE) -> bool:
    """The hand figure within tolerance of the simulated one, as a ratio either way."""
    if hand_f <= 0 or simulated_f <= 0:
        return False
    ratio = hand_f / simulated_f
    return 1 / (1 + tolerance) <= ratio <= 1 + tolerance


def table(wells: PairWells, gds_shown: str, gds_sha256: str, v_body_v: float, vdd_v: float,
          w_n_m: float, w_p_m: float, kit: str = "ihp-sg13g2",
          v_mp_well_v: float | None = None) -> tuple[dict[str, float | int | str | bool], list[str]]:
    """The [well_junction] table of params/allowances.toml and its comment lines; v_mp_well_v as
    in body_junction."""
    got = body_junction(wells, v_body_v, vdd_v, kit, v_mp_well_v)
    if v_mp_well_v is None:
        voltages = {"v_body_v": v_body_v,
                    "v_body_source": "the design map's V(X) at tt on op_file (BODY sits at X's DC "
                                     "through RB)"}
    else:
        voltages = {"v_bn_v": v_body_v, "v_bp_v": v_mp_well_v,
                    "v_body_source": "the design map's V(X) at tt on op_file, with v_well_n_v added "
                                     "for BN and v_well_p_v taken off for BP (forward body bias)"}
    cards = kitcards.models_dir(kit) / kitcards.DIODES
    values: dict[str, float | int | str | bool] = {
        "source": "hand figure (src/semblance/junction.py): the kit's diode cards at the wells' drawn "
                  "areas and perimeters, reverse-biased at the wells' DC at tt",
        "card": str(cards.relative_to(kitcards.pdk_root())),
        "mn_card": "isolbox, dpwdnw: dincaparea_mod, MN's p-well against the isolbox's n-region at VDD",
        "mp_card": "isolbox, ddnwpsub at xd = 0: doutcaparea_mod and doutcapcorner_mod, MP's n-well "
                   "on nBuLay against the p-substrate at VSS",
        "used_by_design_map": False,
        "gds": gds_shown,
        "gds_sha256": gds_sha256,
        **voltages,
        "vdd_v": vdd_v,
        "mn_pwell_area_um2": wells.mn_pwell.area_um2,
        "mn_pwell_perimeter_um": wells.mn_pwell.perimeter_um,
        "mn_isolbox_l_um": wells.mn_pwell.l_um,
        "mn_isolbox_w_um": wells.mn_pwell.w_um,
        "mp_nwell_area_um2": wells.mp_nwell.area_um2,
        "mp_nwell_perimeter_um": wells.mp_nwell.perimeter_um,
        "mp_nwell_l_um": wells.mp_nwell.l_um,
        "mp_nwell_w_um": wells.mp_nwell.w_um,
        "mp_nbl_cover": wells.mp_nbl_cover,
        **got,
        "mn_junction_f_per_m": got["mn_junction_f"] / w_n_m,
        "mp_junction_f_per_m": got["mp_junction_f"] / w_p_m,
    }
    notes = ["Junction capacitance on the wells, which signoff's extraction (Magic) does not hold:",
             "a hand figure from the kit's isolbox card in diodes.lib (cj, mj, vj, cjsw, mjsw, php) at the",
             "drawn wells of the GDS below, tests/test_junction.py holds it against ngspice on the",
             "same card. Stored, not yet used by the design map (it reads [allowance] only)."]
    return values, notes
