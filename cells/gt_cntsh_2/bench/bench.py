"""gt_cntsh_2 bench (gt_cntsh_1 with 2x Q drive): gt_cntsh_1's bench run for this cell
against sg13g2_sdfrbpq_2 + sg13g2_xor2_1 + sg13g2_and2_1.

    python3 cells/gt_cntsh_2/bench/bench.py            # function, all corners
    python3 cells/gt_cntsh_2/bench/bench.py --char     # + timing / energy table
"""
import runpy
from pathlib import Path

HERE = Path(__file__).resolve()
# as a script this runs gt_cntsh_1's main block; imported, it takes over its functions
globals().update(runpy.run_path(str(HERE.parents[2] / "gt_cntsh_1" / "bench" / "bench.py"),
                                init_globals={"CELL": HERE.parents[1].name}, run_name=__name__))
