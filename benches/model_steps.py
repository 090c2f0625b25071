"""model_steps: the model against the transistors on whole's steps."""
import os
import shutil
import sys

import model
from tdac_bench import env, report, run, SpiceError
from tools import model_fit as mf
from whole import CODES

# the lead-in update (code 0 at rest), whole's codes, and one more update whose hold reads the last
SEQUENCE = [0] + CODES + [CODES[-1]]


def main():
    # the parameter session and the transistor run side by side, one thread each
    folders = model.run_parts(["params", "steps"], script=__file__, jobs=2)
    top = env("SIGNOFF_DIR")
    params = os.path.join(top, "tdac_model.params")
    shutil.copy(os.path.join(folders["params"], "tdac_model.params"), params)
    seg = mf.read_segment(os.path.join(folders["steps"], "held.txt"))
    if seg["codes"] != SEQUENCE[1:-1]:
        raise SpiceError(f"the transistor run's codes are not the plan's: {seg['codes']}")
    trim = int(mf.read_params(params)["trim_code"])
    if seg["trim"] != trim:
        raise SpiceError(f"the tester's pick differs between the block fixture ({trim}) and the "
                         f"transistor run ({seg['trim']})")
    held = model.run_model(params, top, trim, SEQUENCE)
    trans = seg["held"]
    err, n = mf.step_err_lsb(held, trans)
    with open(os.path.join(top, "held.csv"), "w") as f:
        f.write("update,code,model_v,transistors_v,err_lsb\n")
        for u, (c, m, t) in enumerate(zip(CODES, held, trans), 1):
            f.write(f"{u},{c},{m:.9f},{t:.9f},{(m - t) / mf.LSB_V:.5f}\n")
    # residues: held after 0 -> 255 less held after 254 -> 255, negative when left short
    report(step_err_lsb=err, peak_update=n + 1, peak_code=CODES[n],
           residue_model_lsb=mf.residue_lsb(SEQUENCE[:-1], held),
           residue_transistors_lsb=mf.residue_lsb(SEQUENCE[:-1], trans), trim_code=trim)


if __name__ == "__main__":
    part = sys.argv[1] if len(sys.argv) > 1 else None
    if part == "params":
        run(model.run_params, "model_steps params")
    elif part == "steps":
        run(lambda: model.run_codes(SEQUENCE, "model steps"), "model_steps steps")
    elif part is None:
        run(main, "model_steps")
    else:
        print(f"model_steps: unknown part {part!r}", file=sys.stderr)
        sys.exit(2)
