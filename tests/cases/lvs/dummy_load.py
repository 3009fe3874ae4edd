"""A hand-routed block with a clock-tree style dummy load, for the LVS judge (verify.lvs).

    write_case(out_dir, variant) -> (gds, cdl, top)

Three kit cells abutted in one row, wired on Metal2 through Via1 onto their Metal1 pins:

    in --> u1 (sg13g2_inv_1) --mid--> u2 (sg13g2_inv_1) --> out
    in --> dummy (sg13g2_buf_1), output X unconnected

sg13g2_buf_1 is used only by the dummy, as OpenROAD's CTS places its dummy loads (an
inverter or buffer on a clock net whose output drives nothing): in the deep (hierarchical)
extraction the layout's sg13g2_buf_1 then has no X pin, because nothing outside connects
to it, while the CDL declares X. Variants:

* ``dummy``: X unconnected in the layout and in the netlist (a unique net of its own, as
  write_cdl names an unconnected pin). Must match.
* ``x_to_mid``: the netlist connects X to u2's input (net mid); the layout does not. A real
  missing connection behind the same missing layout pin: must not match.
* ``x_to_port``: both sides mean X to drive a top port out2, a Metal2 wire with the label
  out2 runs over X, but its Via1 is left out (X disconnected in the layout only): must not
  match.

The GDS is written at test time from the kit's own cells (nothing built is committed).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from gamma_tally.signoff import kit_dir

VARIANTS = ("dummy", "x_to_mid", "x_to_port")
TOP = "dummy_load"
# cell, instance, x (nm) in the row; the kit cells' prBoundary starts at x = 0
ROW = (("sg13g2_inv_1", "u1", 0), ("sg13g2_inv_1", "u2", 1440), ("sg13g2_buf_1", "dummy", 2880))
M1_TEXT, M2, M2_TEXT, V1 = (8, 25), (10, 0), (10, 25), (19, 0)


def _pin(ly: db.Layout, cell: db.Cell, name: str) -> tuple[int, int]:
    """Position of the Metal1 label `name` of a kit cell (its pin)."""
    for s in cell.shapes(ly.layer(*M1_TEXT)).each():
        if s.is_text() and s.text.string == name:
            return s.text.x, s.text.y
    raise KeyError(f"{cell.name} has no label {name}")


def write_case(out_dir, variant: str = "dummy") -> tuple[Path, Path, str]:
    if variant not in VARIANTS:
        raise ValueError(f"variant {variant!r}: one of {VARIANTS}")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    src = db.Layout()
    src.read(str(kit_dir() / "gds" / "sg13g2_stdcell.gds"))
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(TOP)
    pins = {}
    for cname, inst, x in ROW:
        c = ly.cell(cname) or ly.create_cell(cname)
        if c.bbox().empty():
            c.copy_tree(src.cell(cname))
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
        for p in ("A", "Y", "X"):
            try:
                px, py = _pin(ly, c, p)
            except KeyError:
                continue
            pins[f"{inst}.{p}"] = (x + px, py)
    m2, v1 = top.shapes(ly.layer(*M2)), top.shapes(ly.layer(*V1))
    m2t, m1t = top.shapes(ly.layer(*M2_TEXT)), top.shapes(ly.layer(*M1_TEXT))

    def via(p):
        v1.insert(db.Box(p[0] - 95, p[1] - 95, p[0] + 95, p[1] + 95))
        m2.insert(db.Box(p[0] - 150, p[1] - 150, p[0] + 150, p[1] + 150))

    def wire(a, b):               # a Metal2 wire 0.2 um wide, horizontal or vertical
        (x0, y0), (x1, y1) = a, b
        m2.insert(db.Box(min(x0, x1) - 100, min(y0, y1) - 100, max(x0, x1) + 100, max(y0, y1) + 100))

    # in: u1.A and dummy.A, over the cells at y = 3.30 um
    a1, ad = pins["u1.A"], pins["dummy.A"]
    for p in (a1, ad):
        via(p)
    wire(a1, (a1[0], 3300)); wire((a1[0], 3300), (ad[0], 3300)); wire((ad[0], 3300), ad)
    m2t.insert(db.Text("in", db.Trans(a1[0], 3300)))
    # mid: u1.Y to u2.A
    y1, a2 = pins["u1.Y"], pins["u2.A"]
    via(y1); via(a2); wire(y1, (a2[0], y1[1])); wire((a2[0], y1[1]), a2)
    # out: u2.Y down to y = 0.80 um
    y2 = pins["u2.Y"]
    via(y2); wire(y2, (y2[0], 800))
    m2t.insert(db.Text("out", db.Trans(y2[0], 800)))
    if variant == "x_to_port":    # the wire and label of out2 run over X, without a Via1
        xd = pins["dummy.X"]
        m2.insert(db.Box(xd[0] - 150, xd[1] - 150, xd[0] + 150, xd[1] + 150))
        wire(xd, (xd[0], 800))
        m2t.insert(db.Text("out2", db.Trans(xd[0], 800)))
    m1t.insert(db.Text("VDD", db.Trans(100, 3780)))
    m1t.insert(db.Text("VSS", db.Trans(100, 0)))
    gds = out / f"{TOP}.gds"
    ly.write(str(gds))

    cdl_kit = (kit_dir() / "cdl" / "sg13g2_stdcell.cdl").read_text()
    ports = "in out VDD VSS" + (" out2" if variant == "x_to_port" else "")
    x_net = {"dummy": "_unconnected_0", "x_to_mid": "mid", "x_to_port": "out2"}[variant]
    # CDL pin order of the kit cells: inv_1 Y A VDD VSS, buf_1 X A VDD VSS
    body = (f".SUBCKT {TOP} {ports}\n"
            "Xu1 mid in VDD VSS sg13g2_inv_1\n"
            "Xu2 out mid VDD VSS sg13g2_inv_1\n"
            f"Xdummy {x_net} in VDD VSS sg13g2_buf_1\n"
            ".ENDS\n")
    cdl = out / f"{TOP}.cdl"
    cdl.write_text(cdl_kit + "\n" + body)
    return gds, cdl, TOP
