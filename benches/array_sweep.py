"""array_sweep: the static code sweep of benches/sweep.py on the drawn array, extracted, through
the drivers.

Row: array_dnl of signoff/tdac_array.limits.toml (DNL <= 0.8 LSB at tt, ss_cold and ff_hot, no
mismatch draw). The circuit is tdac_core with the reference, drivers, load, sample-and-hold and
mux around the array, as the architecture names it; the code reaches the switches through
tdac_drv (sweep.py's drivers circuit). Prints what sweep prints: dnl_lsb, inl_lsb,
static_check_uv, trim_code, the operating point at code 255 (for bit 7, a unit source's and the
cascode's Vsd: the extracted netlist has no device names) and v_iref.
signoff/tdac_array.toml lists tdac_array alone, so $SIGNOFF_NETLIST holds only the extracted
array; the session reads the other blocks' schematics and tdac_core after it. The tester's trim is
replayed on the die first, as in every tdac bench.
"""
import os

import sweep
from tdac_bench import ROOT, run

BLOCKS = ["tdac_ref", "tdac_drv", "tdac_load", "tdac_sh", "tdac_mux"]

if __name__ == "__main__":
    run(lambda: sweep.main(includes=[os.path.join(ROOT, "spice", b + ".sp") for b in BLOCKS],
                           drivers=True), "array_sweep")
