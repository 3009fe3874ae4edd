"""Cell families. Each cell's definition (family, parameters) is in cells/<name>/definition.json."""
from . import buffers, fillers

FAMILIES = {
    "fill": fillers.fill,
    "ckbuf": buffers.ckbuf,
}
