"""Cell families. Each cell's definition (family, parameters) is in cells/<name>/definition.json."""
from . import buffers, drivers, fillers, flop_template, flops, latches, ringed

FAMILIES = {
    "fill": fillers.fill,
    "ckbuf": buffers.ckbuf,
    "tsbuf": drivers.tsbuf,
    "cfglat": latches.cfglat,
    "flop": flops.flop,
    "flop_template": flop_template.flop_template,
    "ringed": ringed.ringed,
}
