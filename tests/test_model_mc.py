"""tools/model_mc.py: the unit spread from block dies, the dies' DNL and INL, the run's files."""
import numpy as np
import pytest

from tools import model_fit as mf
from tools import model_mc as mc

UNITS = 2 ** np.arange(8)


def die(**over):
    p = {f"i_bit{k}": 0.390625e-6 * 2 ** k for k in range(8)}
    p.update({f"g_bit{k}": 0.0 for k in range(8)})
    p.update(v_ref=0.5, r_load=1e4, trim_code=8)
    p.update(over)
    return p


def synthetic_bits(sigma_u, n, seed, gain_sigma=0.03):
    """n dies of bits made of unit draws, each die with its own common gain."""
    rng = np.random.default_rng(seed)
    edges = np.concatenate([[0], np.cumsum(UNITS)])
    out = []
    for _ in range(n):
        u = rng.normal(1.0, sigma_u, 255) * rng.normal(1.0, gain_sigma)
        out.append([0.39e-6 * u[edges[k]:edges[k + 1]].sum() for k in range(8)])
    return np.array(out)


@pytest.mark.parametrize("sigma", [0.005, 0.01])
def test_unit_sigma_known(sigma):
    # the common gain (3%, larger than a unit's spread) must not show in sigma_u
    got = mc.unit_sigma(synthetic_bits(sigma, 3000, 1))
    assert got == pytest.approx(sigma, rel=0.06)


def test_unit_sigma_refuses():
    good = synthetic_bits(0.01, 5, 2)
    for bad in (good[:2], good[:, :7], np.where(good == good[0, 0], np.nan, good), -good, "x"):
        with pytest.raises(ValueError):
            mc.unit_sigma(bad)


def test_mc_known_spread():
    # the major carry 127 -> 128 weighs 255 units: sigma(DNL there) = sqrt(255) sigma_u in LSB
    # (to the endpoint's small correction); the worst DNL of a binary die sits about there
    p = mc.nominal([die()])
    dnl, inl = mc.mc(p, 0.01, dies=600, seed=3)
    assert np.sqrt(np.mean(dnl ** 2)) == pytest.approx(np.sqrt(255) * 0.01, rel=0.25)
    assert np.all(dnl >= 0) and np.all(inl >= 0)
    d0, i0 = mc.mc(p, 0.0, dies=3, seed=3)
    assert np.allclose(d0, 0, atol=1e-9) and np.allclose(i0, 0, atol=1e-9)
    with pytest.raises(ValueError):
        mc.mc(p, -0.01, dies=3)


def test_stats_and_run(tmp_path):
    assert mc.stats([1.0, 3.0]) == pytest.approx((2.0, np.sqrt(2), 3.0))
    with pytest.raises(ValueError):
        mc.stats([1.0])
    bits = synthetic_bits(0.01, 4, 4)
    for s, row in enumerate(bits):
        d = tmp_path / "spec" / "model_bits" / "tt" / str(s)
        d.mkdir(parents=True)
        mf.write_params(d / "bits.params", die(**{f"i_bit{k}": row[k] for k in range(8)}),
                        [f"benches/model.py bits: corner tt, seed {s + 1}, trim 8"], mf.BIT_NAMES)
    text = mc.report(tmp_path, "a test")
    assert "| tt | 4 (1, 2, 3, 4) |" in text and "Not run: ss_cold, ff_hot." in text
    (tmp_path / "spec" / "model_bits" / "tt" / "0" / "bits.params").write_text("# corner tt\n")
    with pytest.raises(ValueError):
        mc.report(tmp_path, "a test")
    with pytest.raises(ValueError):
        mc.report(tmp_path / "nothing", "a test")
