import numpy as np
import pytest

from saltune import gmid
from saltune.gmid import Table


N_UT = 1.4 * 0.026
VT = 0.4


def ekv(vgs):
    """Current, gm and gm/ID of an EKV-style device: ID = k ln(1 + exp(x))^2, x = (VGS - VT)/(2 n Ut)."""
    x = (vgs - VT) / (2 * N_UT)
    softplus = np.log1p(np.exp(x))
    sigmoid = 1 / (1 + np.exp(-x))
    current = 1e-5 * softplus ** 2
    gm = 1e-5 * softplus * sigmoid / N_UT
    return current, gm, gm / current


def synthetic_table():
    vgs = np.linspace(0.0, 1.8, 1801)
    current, gm, _ = ekv(vgs)
    arrays = {
        "nfet_01v8.lengths": np.array([0.5, 1.0]),
        "nfet_01v8.vgs": vgs,
        "nfet_01v8.id.0.9": np.vstack([current, current / 2]),
        "nfet_01v8.gm.0.9": np.vstack([gm, gm / 2]),
        "nfet_01v8.gds.0.9": np.vstack([gm / 50, gm / 200]),
        "nfet_01v8.cgg.0.9": np.full((2, vgs.size), 2e-15),
        "nfet_01v8.vth.0.9": np.full((2, vgs.size), VT),
        "nfet_01v8.vdsat.0.9": np.vstack([vgs - VT, vgs - VT]),
        "nfet_01v8.triode_vgs": np.array([0.5, 1.0]),
        "nfet_01v8.triode_gon": np.array([[1e-4, 3e-4], [5e-5, 1.5e-4]]),
    }
    return Table(arrays)


def test_gmid_lookup_inverts_the_device_law():
    table = synthetic_table()
    low, high = VT, 1.8
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ekv(middle)[2] > 8.0 else (low, middle)
    assert table.at_gmid("nfet_01v8", 0.5, 8.0, "vgs") == pytest.approx(low, abs=2e-3)
    assert table.at_gmid("nfet_01v8", 0.5, 8.0, "id") == pytest.approx(ekv(low)[0], rel=1e-2)
    assert table.at_gmid("nfet_01v8", 1.0, 8.0, "id") == pytest.approx(ekv(low)[0] / 2, rel=1e-2)
    assert table.at_gmid("nfet_01v8", 0.5, 8.0, "intrinsic_gain") == pytest.approx(50, rel=1e-6)
    assert table.at_gmid("nfet_01v8", 1.0, 8.0, "intrinsic_gain") == pytest.approx(100, rel=1e-6)
    # strong inversion tends to the square law, gm/ID = 2 / Vov
    assert table.at_gmid("nfet_01v8", 0.5, 2.0, "overdrive") == pytest.approx(1.0, abs=0.05)


def test_curve_and_triode_lookup():
    table = synthetic_table()
    vgs, ft = table.curve("nfet_01v8", 0.5, "ft")
    assert ft.shape == vgs.shape
    assert table.on_conductance("nfet_01v8", 0.5, 0.75) == pytest.approx(2e-4)
    assert table.on_conductance("nfet_01v8", 1.0, 0.75) == pytest.approx(1e-4)


def test_unknown_device_fails_clearly():
    with pytest.raises(KeyError, match="unknown device 'nokit_nfet'"):
        synthetic_table().at_vgs("nokit_nfet", 0.5, 0.6, "id")
    with pytest.raises(KeyError, match="unknown device"):
        synthetic_table().on_conductance("nokit_nfet", 0.15, 0.85)


def test_missing_length_and_range_fail():
    table = synthetic_table()
    with pytest.raises(KeyError, match="L = 0.3"):
        table.at_vgs("nfet_01v8", 0.3, 0.6, "id")
    with pytest.raises(ValueError, match="outside"):
        table.at_gmid("nfet_01v8", 0.5, 500.0, "id")


def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(FileNotFoundError, match="saltune.gmid"):
        Table.load("tt", tmp_path)


def test_deck_holds_every_device_and_corner_settings(tmp_path):
    text = gmid.deck("ss_cold", tmp_path)
    assert " ss\n" in text and ".temp -40.0" in text
    for device, (_, lengths) in gmid.DEVICES.items():
        assert text.count(f"sky130_fd_pr__{device} ") == len(lengths)
    assert "@m.xnfet_01v8_lvt_0.msky130_fd_pr__nfet_01v8_lvt[gm]" in text


def test_generated_table_is_plausible():
    if not (gmid.TABLE_DIR / "tt.npz").exists():
        pytest.fail("build/gmid has no tt table: run make gmid (python -m saltune.gmid) first")
    table = Table.load("tt")
    gm_over_id = table.at_vgs("nfet_01v8_lvt", 0.15, 0.6, "gmid")
    assert 10 < gm_over_id < 30
    assert table.on_conductance("nfet_01v8_lvt", 0.15, 0.85) > table.on_conductance("pfet_01v8_lvt", 0.35, 0.85)
