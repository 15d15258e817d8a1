import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "model", "offset_kcl.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import offset_kcl as model  # noqa: E402


@pytest.fixture(scope="module")
def amp():
    return model.Amplifier("typical")


def trip_shift(side, delta):
    # raising one inverter's trip point: nmos threshold up, pmos threshold magnitude down
    down, up = {"out": ("pd5", "pu2"), "outb": ("pd6", "pu3")}[side]
    return {down: {"vt": delta}, up: {"vt": -delta}}


def test_identical_devices_give_zero(amp):
    assert abs(amp.static_offset({})) < 1e-9
    assert np.abs(model.metastable_offsets(amp, samples=20, seed=3, only=[])).max() < 1e-6
    assert np.abs(model.path_offsets(amp, samples=20, seed=3, only=[])).max() < 1e-9


def test_trip_point_shift_gives_its_own_size(amp):
    assert amp.static_offset(trip_shift("out", 0.010)) == pytest.approx(-0.010, rel=0.05)
    assert amp.static_offset(trip_shift("outb", 0.010)) == pytest.approx(0.010, rel=0.05)


def test_offset_scales_with_the_shift(amp):
    small = amp.static_offset(trip_shift("out", 0.005))
    large = amp.static_offset(trip_shift("out", 0.020))
    assert large / small == pytest.approx(4.0, rel=0.05)


def test_unequal_pull_downs_in_both_orders(amp):
    weights, _ = amp.trajectory_weights(60e-12, 40e-15)
    stronger_out = weights[("pd5", "vt")] * -0.008 + weights[("pd6", "vt")] * 0.004
    stronger_outb = weights[("pd5", "vt")] * 0.004 + weights[("pd6", "vt")] * -0.008
    assert stronger_out == pytest.approx(-stronger_outb, rel=1e-9)
    # a weaker pull-down on out needs bitline help on outb's side, and one pull-down
    # shift is referred to the input at close to its own size
    assert stronger_out > 0
    assert abs(weights[("pd5", "vt")]) == pytest.approx(1.0, abs=0.15)


def test_path_offsets_are_repeatable_and_near_pelgrom(amp):
    first = model.path_offsets(amp, samples=400, seed=7, rise_s=60e-12)
    again = model.path_offsets(amp, samples=400, seed=7, rise_s=60e-12)
    assert np.array_equal(first, again)
    pair_only = model.path_offsets(amp, samples=2000, seed=7, rise_s=60e-12, only=["pd5", "pd6"])
    pelgrom = 3.9 * np.sqrt(2) / np.sqrt(amp.sizes.width_n * amp.sizes.length_cc)
    assert np.std(pair_only) == pytest.approx(pelgrom, rel=0.25)


def test_metastable_offsets_are_repeatable_and_signed(amp):
    first = model.metastable_offsets(amp, samples=200, seed=5)
    assert np.array_equal(first, model.metastable_offsets(amp, samples=200, seed=5))
    assert first.min() < 0 < first.max()
    assert abs(np.mean(first)) < 0.5 * np.std(first)



def test_isolating_pair_counts_only_through_leakage(amp):
    everything = model.metastable_offsets(amp, samples=200, seed=5)
    isolating = model.metastable_offsets(amp, samples=200, seed=5, only=["iso1", "iso4"])
    assert np.std(isolating) < 0.01 * np.std(everything)


def test_metastable_bitlines_match_the_offset_testbench(amp):
    with open(os.path.join(HERE, "..", "benches", "offset.sp")) as handle:
        assert ".param vcm={vdd-0.05}" in handle.read()
    level = amp.vdd - 0.05
    assert np.allclose(amp.metastable(), amp.metastable(vbl=level, vblb=level))

# isolating pair's channel charge

def test_channel_charge_follows_threshold(amp):
    vcm = amp.vdd - 0.05
    on = amp.channel_charge("iso1", 0.0, vcm, vcm)
    off = amp.channel_charge("iso1", amp.vdd, vcm, vcm)
    assert off < 1e-3 * on
    # in strong inversion every volt of threshold removes the whole gate charge per volt
    p, width = amp.device("iso1")
    gate = 1e-15 * p["cg_ff_um2"] * width * amp.sizes.length_short
    higher = amp.channel_charge("iso1", 0.0, vcm, vcm, {"vt": 0.010})
    assert (higher - on) / 0.010 == pytest.approx(-gate, rel=0.05)


def test_channel_charge_moves_the_isolating_weight(amp, monkeypatch):
    with_charge, _ = amp.trajectory_weights(100e-12, 25e-15)
    monkeypatch.setattr(amp, "channel_charge", lambda *args, **kwargs: 0.0)
    without, _ = amp.trajectory_weights(100e-12, 25e-15)
    change = with_charge[("iso1", "vt")] - without[("iso1", "vt")]
    # a higher threshold on iso1 leaves less charge on out, so BL must make up for it;
    # half the charge lands on out, and some of it leaks on to the bitline before cut-off
    p, width = amp.device("iso1")
    gate = 1e-15 * p["cg_ff_um2"] * width * amp.sizes.length_short
    assert 0.5 * gate / (amp.c_out + 25e-15) < change < 0.5 * gate / amp.c_out
    assert with_charge[("iso4", "vt")] == pytest.approx(-with_charge[("iso1", "vt")], rel=1e-9)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def test_garbled_corner_fails():
    result = run("point", "--corner", "typcial", "--samples", "10")
    assert result.returncode == 2
    assert "unknown corner" in result.stderr


def test_wrong_kit_fails():
    result = run("--kit", "nokit", "point", "--corner", "typical", "--samples", "10")
    assert result.returncode == 2
    assert "unknown kit" in result.stderr
    with pytest.raises(model.ModelError):
        model.Amplifier("typical", kit="nokit")


def test_missing_table_rows_fail(tmp_path):
    empty = tmp_path / "fit.csv"
    empty.write_text("# nothing\ncorner,type,length_um,vt0,n,kp,theta,lam,dibl,rms_log,cg_ff_um2,cj_ff_um\n")
    with pytest.raises(model.ModelError):
        model.read_table("typical", str(empty))


def test_committed_fit_is_current():
    rows, _ = model.fit_corner("slow_cold")
    committed = model.read_table("slow_cold")
    for row in rows:
        table = committed[(row["type"], row["length_um"])]
        assert row["vt0"] == pytest.approx(table["vt0"], abs=1e-3)
        assert row["kp"] == pytest.approx(table["kp"], rel=0.01)
