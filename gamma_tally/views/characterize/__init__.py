"""Characterization of extracted cells into Liberty (issue 3, items 2, 3, 4, 8).

    python3 -m gamma_tally.views.characterize [CELL ...] [--corner typ --corner slow]
                                              [--pex build/pex] [--gds build/gds] [--out library]

Modules: kit (corners, the kit's grids and header), logic (boolean expressions, cell
model), spec (the "liberty" section of definition.json), spice (decks, ngspice),
engine (arcs, stimuli, measurements, jobs), run (parallel execution), liberty (writer),
anchor (comparison with the kit's Liberty on kit cells).
"""
