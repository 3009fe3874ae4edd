"""Flip-flop family (counter, shift and LFSR bits): layouts assembled from the cell's own
xschem schematic by the netlist-driven assembler (gamma_tally.assembler).

The schematic is the source: it is netlisted (LVS form), and the devices are placed in
the gate-column order stored in the cell's definition ("placement", found once by
`python3 -m gamma_tally.assembler <cell> --max-sites N`), then routed on the rule grid.
Replaying a stored placement keeps the build deterministic and takes seconds; a changed
schematic no longer matches its placement and is refused with the devices named.
"""
from __future__ import annotations

import tempfile
from pathlib import Path

from .. import assembler
from ..netlist import lvs_netlist
from ..primitives import Canvas, ParameterError

CELLS_DIR = Path(__file__).resolve().parents[2] / "cells"


def flop(canvas: Canvas, placement: list, max_sites: int, cell: str = "", port_via: bool = False,
         router_seed: int = 7) -> None:
    """Assemble `cell` (default: the canvas cell's name) from cells/<cell>/<cell>.sch.

    placement: the stored gate-column order (assembler.placement_record form).
    max_sites: the width the cell must fit (its area budget); wider is an error.
    router_seed: the seed of the router's net order (stored with a placement that routes
    only with it).
    port_via: a signal port whose Metal1 has no room for the block router's Via1 gets a
    drawn Via1 with a clear Metal2 landing (assembler.boxed_ports, access_terminals).
    Stored with the placement it was found with: the same placement may route differently
    with and without it (False, the default, replays the placements stored before it).
    """
    name = cell or canvas.cell.name
    if not isinstance(placement, list) or not placement:
        raise ParameterError(f"{name}: placement must be a non-empty list of gate columns")
    if not isinstance(router_seed, int) or isinstance(router_seed, bool):
        raise ParameterError(f"{name}: router_seed={router_seed!r} must be an integer")
    if not isinstance(port_via, bool):
        raise ParameterError(f"{name}: port_via={port_via!r} must be true or false")
    if not isinstance(max_sites, int) or max_sites < 1:
        raise ParameterError(f"{name}: max_sites={max_sites!r} must be a positive integer")
    try:
        asm, ports, _ = stored_assembly(name, placement, port_via, router_seed)
    except assembler.AssemblyError as exc:
        raise ParameterError(str(exc)) from exc
    sites = asm.width // canvas.t.template.site_width
    if sites > max_sites:
        raise ParameterError(f"{name}: assembled {sites} sites, over its budget of {max_sites}")
    assembler.draw(canvas, asm, ports)


def stored_assembly(name: str, placement: list, port_via: bool = False, router_seed: int = 7):
    """(Assembly, ports, devices) of cell `name`: its schematic netlisted for LVS, its
    stored placement replayed and routed as the build does (raises AssemblyError)."""
    with tempfile.TemporaryDirectory() as tmp:
        net = lvs_netlist(CELLS_DIR / name / f"{name}.sch", tmp)
        ports, devices = assembler.read_netlist(net, name)
        asm = assembler.assemble(net, name, placement=placement, max_spacers=0,
                                 port_via=port_via, router_seed=router_seed)
    return asm, ports, devices
