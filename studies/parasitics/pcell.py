r"""Test cells of the kit's nmos and pmos PCells alone, for the drain-to-source coupling study.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -rd out=build/study_pcell -r studies/parasitics/pcell.py
"""

from __future__ import annotations

import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from semblance.layout.canvas import CUTS, Canvas, LayoutError, box, tap, um  # noqa: E402

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
L_M = 0.13e-6

FINGER_UM = {"nmos": 5.0, "pmos": 5.67}  # MN's and MP's

# (kind, fingers, finger width in um). The first series varies the fingers at MN's and MP's
# finger width (with MP itself as the last pmos); the second varies the finger width at ng = 4,
# which tells the share that grows with the stripes' length from what each finger's ends add.
VARIANTS = [
    ("nmos", 2, 5.0), ("nmos", 4, 5.0), ("nmos", 8, 5.0),
    ("pmos", 2, 5.67), ("pmos", 4, 5.67), ("pmos", 8, 5.67), ("pmos", 13, 5.67),
    ("nmos", 4, 2.5), ("nmos", 4, 10.0), ("nmos", 4, 20.0),
    ("pmos", 4, 2.835), ("pmos", 4, 11.34), ("pmos", 4, 22.68),
]

VIA = CUTS[0]
LANDING_UM = VIA.size_um + 2 * VIA.below_um  # Metal1 and Metal2 around one Via1, endcaps on both ends
RUN_UM = VIA.size_um + 2 * VIA.above_um  # Metal2 width of a stripe's run to its bar
BAR_UM = 0.4  # Metal2 bar height
BAR_CLEAR_UM = 0.3  # bar to the nearest poly


def name_of(kind: str, ng: int, finger_um: float) -> str:
    """pcell_nmos_ng8 at the device's own finger width, else pcell_nmos_ng4_2u5 and the like."""
    name = f"pcell_{kind}_ng{ng}"
    if abs(finger_um - FINGER_UM[kind]) < 1e-6:
        return name
    text = f"{finger_um:g}"
    return f"{name}_{text.replace('.', 'u') if '.' in text else text + 'u'}"


def draw(kind: str, ng: int, finger_um: float) -> tuple[Canvas, pya.Cell]:
    canvas = Canvas()
    cell = canvas.ly.create_cell(name_of(kind, ng, finger_um))
    pc = canvas.pcell(kind, {"w": um(ng * finger_um * 1e-6), "l": um(L_M), "ng": ng})
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans()))
    stripes = canvas.boxes(pc, "M1")
    gates = canvas.boxes(pc, "GatPoly")
    act = canvas.boxes(pc, "Activ")[0]
    if len(stripes) != ng + 1 or len(gates) != ng:
        raise LayoutError(f"{cell.name}: the PCell drew {len(stripes)} contact columns and {len(gates)} gates")

    # Gates: a poly bar under the fingers, contacted once left of the active
    yb = min(g.bottom for g in gates) - 0.30
    canvas.rect(cell, "GatPoly", box(act.left - 0.75, yb, gates[-1].right, yb + 0.30))
    canvas.rect(cell, "Cont", box(act.left - 0.60, yb + 0.07, act.left - 0.44, yb + 0.23))
    gate = canvas.rect(cell, "M1", box(act.left - 0.95, yb + 0.02, act.left - 0.39, yb + 0.28))

    # Stripes: one Via1 each, drains at the active's bottom end and sources at its top end
    y_drain = yb - BAR_CLEAR_UM
    y_source = max(g.top for g in gates) + BAR_CLEAR_UM
    drains, sources = [], []
    for i, st in enumerate(stripes):
        xc = st.center().x
        if i % 2:
            y1, y2 = act.bottom, act.bottom + LANDING_UM
            run = box(xc - RUN_UM / 2, y_drain, xc + RUN_UM / 2, y2)
            drains.append(xc)
        else:
            y1, y2 = act.top - LANDING_UM, act.top
            run = box(xc - RUN_UM / 2, y1, xc + RUN_UM / 2, y_source)
            sources.append(xc)
        # The PCell's stripes are as narrow as its contacts: widen them where Via1 lands.
        canvas.rect(cell, "M1", box(st.left - 0.05, y1, st.right + 0.05, y2))
        half = VIA.size_um / 2
        canvas.rect(cell, "V1", box(xc - half, y1 + VIA.below_um, xc + half, y2 - VIA.below_um))
        canvas.rect(cell, "M2", run)

    # Bars, on Metal2 beyond the poly ends
    drain = canvas.rect(cell, "M2", box(drains[0] - RUN_UM / 2, y_drain - BAR_UM, drains[-1] + RUN_UM / 2,
                                        y_drain))
    source = canvas.rect(cell, "M2", box(sources[0] - RUN_UM / 2, y_source, sources[-1] + RUN_UM / 2,
                                         y_source + BAR_UM))

    # Body tap right of the active; the pmos also gets a well over both
    if kind == "nmos":
        part, gap = tap(canvas, "ptap1", 1.0, 1.0, "B"), 0.4
    else:
        part, gap = tap(canvas, "ntap1", 1.0, 1.0, "B"), 0.5
    ta = part.pins["active"]
    t = canvas.place(cell, part.cell, act.right + gap - ta.left, act.center().y - ta.center().y)
    body = t * part.pins["T"]
    if kind == "pmos":
        well = canvas.rect(cell, "NWell", box(act.left - 0.31, act.bottom - 0.31, (t * ta).right + 0.24,
                                              act.top + 0.31))
        # The substrate is tied to B as well. Left untied, it comes back as an Rsubstrate line
        # that allowance.read() refuses; tied, its coupling to D and S is counted with B.
        sub = tap(canvas, "ptap1", 1.0, 1.0, "B")
        sa = sub.pins["active"]
        ts = canvas.place(cell, sub.cell, well.right + 0.5 - sa.left, act.center().y - sa.center().y)
        far = ts * sub.pins["T"]
        canvas.rect(cell, "M1", box(body.right, body.center().y - 0.2, far.left, body.center().y + 0.2))

    canvas.label(cell, "M2", "D", drain.center())
    canvas.label(cell, "M1", "G", gate.center())
    canvas.label(cell, "M2", "S", source.center())
    canvas.label(cell, "M1", "B", body.center())
    return canvas, cell


def schematic(kind: str, ng: int, finger_um: float) -> str:
    name = name_of(kind, ng, finger_um)
    return (f"* {name}: generated by studies/parasitics/pcell.py; do not edit\n"
            f".subckt {name} D G S B\n"
            f"XM1 D G S B {MODELS[kind]} w={um(ng * finger_um * 1e-6)} l={um(L_M)} ng={ng}\n"
            f".ends {name}\n")


def main() -> int:
    out = globals().get("out")
    if not out:
        print("pcell: give the folder: klayout -zz -rd out=DIR -r pcell.py", file=sys.stderr)
        return 2
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    for kind, ng, finger_um in VARIANTS:
        try:
            canvas, cell = draw(kind, ng, finger_um)
        except LayoutError as e:
            print(f"pcell: {e}", file=sys.stderr)
            return 1
        canvas.ly.write(str(folder / f"{cell.name}.gds"))
        (folder / f"{cell.name}.spice").write_text(schematic(kind, ng, finger_um))
        b = cell.dbbox()
        print(f"pcell: wrote {folder / cell.name}.gds and .spice, {b.width():.2f} x {b.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
