"""atest_offset: the ATEST-to-held offset that tools/trim.py subtracts, on the typical die.

Row atest_offset_record (tt, no mismatch): atest_offset_change_uv, the fresh figure's distance
from the committed tools/atest_offset.toml (<= 50 uV). Also prints atest_offset_uv (signed: ATEST
minus the held level), v_atest_trim8 and v_held_255.
At 27 C, 1.80 V, trim 8: ATEST at code 255 at its operating point (switch closed, mux on), as the
tester reads it; then the held level after a full-scale step at 5 MHz, read as benches/fs.py reads
it (held_full_scale). The offset is ATEST minus that level: the pedestal, the mux's drop into the
tester's 100 MOhm, and what is left at the sample's end of the bias lines' kick.
The bench writes its figure to atest_offset.toml in its run folder, in the committed file's form;
`make atest-offset` copies it to tools/ after a change to the circuit. 50 uV is a tenth of the
0.05% of full scale budgeted for the offset after the trim script's correction (architecture,
'Full scale after trim'), and far below a factor of 2 or a sign slip (0.9 mV either way).
"""
import os

from tdac_bench import (circuit, CORE, core_run_state, core_tester_state, read_atest_op, report,
                        run, Session, set_trim, TESTER_TEMP, TESTER_TRIM, TESTER_VDD)
from fs import held_full_scale, waves
from tools import trim


def main():
    vdd = TESTER_VDD
    s = Session("atest_offset", circuit(vdd, waves()), includes=CORE)
    try:
        s.alter_dc("vsup", vdd)
        s.temp(TESTER_TEMP)
        set_trim(s, TESTER_TRIM, vdd)
        core_tester_state(s, vdd)
        v8 = read_atest_op(s)
        core_run_state(s, vdd)
        held, _ = held_full_scale(s, vdd, "atest_offset.txt")
    finally:
        s.close()
    offset = v8 - held
    trim.write_offset(os.path.join(s.dir, "atest_offset.toml"), offset,
                      "bench atest_offset at tt (schematic)")
    committed = trim.measured_offset()
    report(atest_offset_uv=offset * 1e6, atest_offset_change_uv=abs(offset - committed) * 1e6,
           v_atest_trim8=v8, v_held_255=held)


if __name__ == "__main__":
    run(main, "atest_offset")
