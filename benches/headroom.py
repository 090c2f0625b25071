"""headroom: bit 7's headroom at full scale on a trimmed die (design review R2).

Row headroom_hot_lowv (ss at 85 C, 1.62 V, res and cap high: the crossing where the load is
largest and the devices' Vdsat highest): cas_margin_v >= 0, bit 7's cascode
saturated at code 255 with the trim the tester picked. Also prints src_margin_v (its source),
common_minus_out_v (the output switch's common node over IOUT), v_iout, trim_code, and the same
three margins at the tester's own reading (27 C, 1.80 V, trim 8: tester_*), where an untrimmed
die must still read true.
benches/bias.sp reads the same device at trim 8 only; a die never runs at trim 8 away from the
tester (doc/failures.md, item 9), so this bench replays the tester first (benches/tdac_bench.py)
and reads the margins at the picked trim, at an operating point: code 255, sample switch closed,
mux off.
"""
from tdac_bench import (argv_includes, CORE, circuit, corner, MSB_C, MSB_CAS, MSB_SRC, MSB_X,
                        replay, report, run, Session, set_override)
from tools.measure import unit_margins

SRC = f"@m.xcore.{MSB_SRC}.msky130_fd_pr__pfet_01v8[vdsat]"
CAS = f"@m.xcore.{MSB_CAS}.msky130_fd_pr__pfet_01v8_lvt[vdsat]"


def margins(s):
    """(source Vsd - Vdsat, cascode Vsd - Vdsat, common node - IOUT, V(IOUT)) at the last op."""
    x, c = s.value(f"v(xcore.{MSB_X})"), s.value(f"v(xcore.{MSB_C})")
    out = s.value("v(xcore.iout)")
    return (*unit_margins(s.value("v(vdd)"), x, c, out, s.value(SRC), s.value(CAS)), out)


def main():
    vdd, temp = corner()
    s = Session("headroom", circuit(vdd),
                includes=CORE + argv_includes())
    tester = {}

    def read(s):
        s.cmd("op")
        tester["m"] = margins(s)
        return s.value("v(atest)")

    try:
        k, v8 = replay(s, vdd, temp, read=read)
        set_override(s, {**{f"d{b}": vdd for b in range(8)}, "phi": vdd})  # mux off
        s.cmd("op")
        src, cas, cn, out = margins(s)
    finally:
        s.close()
    t_src, t_cas, t_cn, _ = tester["m"]
    report(cas_margin_v=cas, src_margin_v=src, common_minus_out_v=cn, v_iout=out, trim_code=k,
           tester_cas_margin_v=t_cas, tester_src_margin_v=t_src, tester_common_minus_out_v=t_cn,
           v_atest_trim8=v8)


if __name__ == "__main__":
    run(main, "headroom")
