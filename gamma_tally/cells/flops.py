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

ROUTER_DEFAULTS = assembler.ROUTER_DEFAULTS


def flop(canvas: Canvas, placement: list, max_sites: int, cell: str = "", port_via: bool = False,
         router_seed: int = 7, access_ports: list | None = None,
         router_pres_max: float = ROUTER_DEFAULTS["router_pres_max"],
         router_hist_step: float = ROUTER_DEFAULTS["router_hist_step"],
         router_iterations: int = ROUTER_DEFAULTS["router_iterations"]) -> None:
    """Assemble `cell` (default: the canvas cell's name) from cells/<cell>/<cell>.sch.

    placement: the stored gate-column order (assembler.placement_record form).
    max_sites: the width the cell must fit (its area budget); wider is an error.
    router_seed: the seed of the router's net order (stored with a placement that routes
    only with it).
    port_via: a signal port whose Metal1 has no room for the block router's Via1 gets a
    drawn Via1 with a clear Metal2 landing (assembler.boxed_ports, access_terminals).
    Stored with the placement it was found with: the same placement may route differently
    with and without it (False, the default, replays the placements stored before it).
    access_ports: signal ports given such a Metal2 access terminal from the first routing
    pass (default none).
    router_pres_max, router_hist_step, router_iterations: the router's cap of the
    present-sharing price (Router.PRES_MAX, 4), the history price a shared node earns per
    round (Router.HIST_STEP, 1) and its number of rounds (100). The defaults replay every
    placement stored before these parameters.
    """
    name = cell or canvas.cell.name
    if not isinstance(placement, list) or not placement:
        raise ParameterError(f"{name}: placement must be a non-empty list of gate columns")
    if not isinstance(port_via, bool):
        raise ParameterError(f"{name}: port_via={port_via!r} must be true or false")
    if not isinstance(max_sites, int) or isinstance(max_sites, bool) or max_sites < 1:
        raise ParameterError(f"{name}: max_sites={max_sites!r} must be a positive integer")
    try:
        asm, ports, _ = stored_assembly(name, placement, port_via, router_seed, access_ports=access_ports,
                                        router_pres_max=router_pres_max, router_hist_step=router_hist_step,
                                        router_iterations=router_iterations)
    except assembler.AssemblyError as exc:
        raise ParameterError(str(exc)) from exc
    sites = asm.width // canvas.t.template.site_width
    if sites > max_sites:
        raise ParameterError(f"{name}: assembled {sites} sites, over its budget of {max_sites}")
    try:
        assembler.draw(canvas, asm, ports)
    except assembler.AssemblyError as exc:
        raise ParameterError(str(exc)) from exc


def stored_assembly(name: str, placement: list, port_via: bool = False, router_seed: int = 7, *,
                    access_ports: list | None = None,
                    router_pres_max: float = ROUTER_DEFAULTS["router_pres_max"],
                    router_hist_step: float = ROUTER_DEFAULTS["router_hist_step"],
                    router_iterations: int = ROUTER_DEFAULTS["router_iterations"]):
    """(Assembly, ports, devices) of cell `name`: its schematic netlisted for LVS, its
    stored placement replayed and routed as the build does (raises AssemblyError; a bad
    router setting or access list raises ParameterError naming the parameter)."""
    with tempfile.TemporaryDirectory() as tmp:
        net = lvs_netlist(CELLS_DIR / name / f"{name}.sch", tmp)
        ports, devices = assembler.read_netlist(net, name)
        asm = assembler.assemble(net, name, placement=placement, max_spacers=0,
                                 port_via=port_via, router_seed=router_seed, access_ports=access_ports,
                                 pres_max=router_pres_max, hist_step=router_hist_step,
                                 iterations=router_iterations)
    return asm, ports, devices


def replay(name: str, parameters: dict | None = None):
    """stored_assembly of a cell with its definition's parameters (or `parameters`)."""
    if parameters is None:
        from ..build import definitions
        parameters = definitions()[name]["parameters"]
    kw = {k: v for k, v in parameters.items() if k not in ("max_sites", "cell")}
    return stored_assembly(name, **kw)
