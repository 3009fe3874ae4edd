# Cell definitions

Each cell has a folder `cells/<cell>/` with its xschem schematic and `definition.json`
(family, PCell parameters, pins). The `"liberty"` section describes the cell's function
for the characterizer (`gamma_tally.views.characterize`), which finds every timing arc,
constraint and leakage state from it.

## `"liberty"` section

```json
"liberty": {
  "pins": {
    "CLK":     {"direction": "input", "clock": true},
    "D":       {"direction": "input"},
    "RESET_B": {"direction": "input"},
    "Q":       {"direction": "output", "function": "IQ"}
  },
  "ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
}
```

| key | meaning |
|---|---|
| `pins.<P>.direction` | `input` or `output` (supplies come from the definition's top-level `pins`: `power`/`ground`) |
| `pins.<P>.function` | outputs: Liberty boolean expression over inputs and the state variables (`!` `'` not, `&` `*` and, `\|` `+` or, `^` xor, parentheses, `0` `1`) |
| `pins.<P>.three_state` | outputs: expression true when the output is released (Z), e.g. `"TE_B"`; gives `three_state_enable`/`three_state_disable` arcs |
| `pins.<P>.clock` | optional; default: true for the pins of `clocked_on` / `enable` |
| `ff` | one flip-flop: `state` (two names, default IQ, IQN), `clocked_on`, `next_state` (may use the state, e.g. `"T^IQ"` for a toggle flop, `"(MODE&SI)\|(!MODE&(T^IQ))"`), optional `clear`, `preset` (asynchronous, level) |
| `latch` | one latch: `state`, `enable`, `data_in`, optional `clear`, `preset` |
| `filler` | `true` for cells without logic: written as the kit writes `sg13g2_fill_1` (area, `is_filler_cell`, `dont_use`, no pins) |
| `footprint` | optional `cell_footprint` |
| `dont_use` | optional |
| `exclude_arcs` | optional list of `[related pin, pin]` pairs not to characterize |

What is derived, not written: the model steps one input at a time from power-up (all
inputs 0, state unknown) and finds by breadth-first search every reachable
(input vector, state). From it:

- delay arcs: every single-input change that moves an output; `combinational`,
  `rising_edge`/`falling_edge` (the clock or latch enable), `clear`/`preset`,
  `three_state_enable`/`three_state_disable`; unateness from all such changes;
- constraints: every input whose change just before the storing edge (ff: `clocked_on`
  rising; latch: `enable` falling) changes what is stored: `setup`/`hold`, or
  `recovery`/`removal` for the release of a `clear`/`preset` pin;
- `min_pulse_width`: every pulse of the clock or of an asynchronous pin that changes the state;
- leakage `when` conditions: every reachable state (inputs, then outputs, alphabetical).

One state bit per cell (one `ff` or `latch` group). A `statetable` is not supported yet:
describe the cell with `ff`/`latch` and a `next_state` expression.

## `"function_table"` (datasheet)

The datasheet (`gamma_tally.views.datasheet`) derives the function table from the
`"liberty"` section: a truth table for combinational cells, a next-state table for an
`ff`/`latch` (asynchronous controls, then the storing event per data combination, then
hold; `IQ` = stored bit, `IQ+` = after the event). A cell whose function is only in its
hand-written Verilog model gives the table itself; when present it is used instead of
the derived one:

```json
"function_table": {
  "columns": ["RESET_B", "CLK", "MODE", "T", "SI", "Q+"],
  "rows": [["0", "x", "x", "x", "x", "0"],
           ["1", "↑", "0", "1", "x", "!Q"]],
  "note": "optional line printed under the table"
}
```

| key | meaning |
|---|---|
| `columns` | non-empty list of column names (pins, then results) |
| `rows` | non-empty list; each row has one string (or 0/1) per column |
| `note` | optional string |

Without `"liberty"` and without `"function_table"` the datasheet stops with an error
naming the definition (fillers: `"liberty": {"filler": true}` or no signal pins).
`cells/<cell>/<cell>_datasheet.md` is generated (`make datasheet`) and committed.
