"""Unit tests of sienca.tables and sienca.size: the parsing of ngspice logs and netlists, and the gm/ID arithmetic.

No simulation runs here; the sweep log and the noise plot are synthetic, with known answers.
"""
import math

import numpy as np
import pytest

from sienca import ngspice, rf, size, tables

K_B = 1.380649e-23


def synthetic_log(drop=None, garble=None):
    """A sweep log in the form tables.sweep_deck prints: ROWOP, ROWAC, ROWNOISE per V_GS, with known values.

    I_D = 1e-4 * (vgs/0.2)^3 A, gm = 3 I_D / vgs (so gm/ID = 3/vgs), C_gg = 40 fF + 10 fF * vgs,
    S_idid = 4kT gm * 0.5, S_igig = 4kT gm * 0.25 (gamma = 0.75).
    """
    four_kt = 4 * K_B * 300.15
    lines = ["Note: a line ngspice prints", "Using SPARSE 1.3 as Direct Linear Solver"]
    n = int(round((tables.VGS_STOP - tables.VGS_START) / tables.VGS_STEP)) + 1
    for i in range(n):
        vgs = tables.VGS_START + i * tables.VGS_STEP
        i_d = 1e-4 * (vgs / 0.2) ** 3
        gm = 3 * i_d / vgs
        cgg = 40e-15 + 10e-15 * vgs
        op = f"ROWOP {vgs:g} {i_d:.9g} {gm:.9g} {gm / 20:.9g} {cgg / 4:.9g} 0.4 0.15"
        if garble == i:
            op = op.replace(f"{gm:.9g}", "1.0e-3x")
        if drop != i:
            lines.append(op)
        lines.append(f"ROWAC {vgs:g} {cgg:.9g} {cgg / 3:.9g} {cgg / 2:.9g} {cgg * 0.7:.9g}")
        lines.append(f"ROWNOISE {vgs:g} {four_kt * gm * 0.5:.9g} {four_kt * gm * 0.25:.9g} 0 {four_kt * gm:.9g}")
    return "\n".join(lines)


def test_build_table_per_um_ft_gamma():
    table = tables.build_table(synthetic_log(), temp_c=27.0)
    assert len(table) == 33
    row = next(r for r in table if abs(r["vgs"] - 0.5) < 1e-9)
    i_d = 1e-4 * 2.5 ** 3
    assert row["id_w"] == pytest.approx(i_d / tables.W * 1e6, rel=1e-6)
    assert row["gm_id"] == pytest.approx(6.0, rel=1e-6)
    cgg = 45e-15
    assert row["cgg_w"] == pytest.approx(cgg / tables.W * 1e15, rel=1e-6)
    assert row["cgd_w"] == pytest.approx(cgg / 3 / tables.W * 1e15, rel=1e-6)
    assert row["ft"] == pytest.approx(3 * i_d / 0.5 / (2 * math.pi * cgg) / 1e9, rel=1e-6)
    assert row["gamma"] == pytest.approx(0.75, rel=1e-6)


def test_incomplete_or_garbled_sweep_raises():
    with pytest.raises(ngspice.SimulationError, match="incomplete"):
        tables.build_table(synthetic_log(drop=5))
    with pytest.raises(ngspice.SimulationError, match="unparsed"):
        tables.build_table(synthetic_log(garble=3))
    with pytest.raises(ngspice.SimulationError):
        tables.build_table("ngspice printed nothing useful")


def test_csv_round_trip_and_missing_file(tmp_path):
    table = tables.build_table(synthetic_log())
    path = tmp_path / "nmos.csv"
    tables.write_csv(table, path)
    back = tables.read_csv(path)
    assert [r["vgs"] for r in back] == pytest.approx([r["vgs"] for r in table])
    assert [r["gamma"] for r in back] == pytest.approx([r["gamma"] for r in table], rel=1e-5)
    with pytest.raises(FileNotFoundError):
        tables.read_csv(tmp_path / "none.csv")
    path.write_text("vgs,id_w\n0.5,7.6\n")
    with pytest.raises(ValueError, match="columns missing"):
        tables.read_csv(path)


def linear_table():
    """gm/ID from 20 down to 5 while I_D/W rises from 2 to 62 uA/um (4 uA/um per unit of gm/ID)."""
    rows = []
    for i in range(16):
        gm_id = 20.0 - i
        rows.append({c: 0.0 for c in tables.COLUMNS} | {
            "vgs": 0.4 + 0.02 * i, "gm_id": gm_id, "id_w": 2.0 + 4.0 * i, "cdd_w": 0.6, "css_w": 0.9,
            "cgg_w": 1.2, "cgd_w": 0.4})
    return rows


def test_gm_id_arithmetic():
    t = linear_table()
    assert tables.at_gm_id(t, 10.0, "id_w") == pytest.approx(42.0)
    assert tables.at_gm_id(t, 12.5, "id_w") == pytest.approx(32.0)
    # W = I_D / (I_D/W): 1.1 mA at gm/ID 10 -> 1100 uA / 42 uA/um
    assert size.width_for(t, 1.1e-3, 10.0) == pytest.approx(1100 / 42)
    assert size.gm_id_at_density(t, 32.0) == pytest.approx(12.5)
    with pytest.raises(ValueError, match="outside"):
        tables.at_gm_id(t, 25.0, "id_w")
    # source-node pole: gm = 12.5 x 1 mA; C = 100 um x 0.6 fF + 1000/32 um x 0.9 fF
    c = (100 * 0.6 + 1000 / 32 * 0.9) * 1e-15
    assert size.source_node_pole(t, 100.0, 1e-3, 1000 / 32, 1e-3) == pytest.approx(12.5e-3 / (2 * math.pi * c))


def test_table_peak_bounds_the_gm_id_lookup():
    t = linear_table()
    t.insert(0, t[0] | {"vgs": 0.38, "gm_id": 18.0, "id_w": 1.0})   # weak inversion: below the peak
    assert tables.peak_vgs(t) == pytest.approx(0.4)
    assert tables.at_gm_id(t, 18.0, "id_w") == pytest.approx(10.0)


def test_cmim_capacitance_of_a_parsed_instance():
    devs = size.parse_instances(".subckt cell g inp\nXCX g inp cap_cmim w=20u l=20u\n.ends cell\n", "cell")
    assert size.cmim_capacitance(devs["XCX"]) == pytest.approx(1.5e-15 * 400 + 40e-18 * 80)


def test_parse_the_drawn_core():
    core = size.parse_instances(size.read(size.NETLIST / "sienca_core.sp"), "sienca_core")
    assert set(size.DEVICES) <= set(core)
    assert all(core[n]["model"] == "sg13_lv_nmos" and core[n]["l"] == pytest.approx(0.13e-6)
               for n in size.DEVICES)


def test_wire_caps():
    top = ".subckt sienca a b\nCWA gcgp vss 8f\nCWB gcgp vss 2f\n.ends sienca\nCX gcsp 0 1p\n"
    assert size.wire_caps(top) == pytest.approx({"gcgp": 10e-15})


def noise_plot(temp_c):
    """Three frequencies; output noise power densities (V^2/Hz) chosen so that F - 1 is known."""
    f = np.array([0.8e9, 1.5e9, 2.5e9])
    src = np.array([1.0, 1.0, 1.0]) * (temp_c + 273.15) / 290.0   # so the source counts 1.0 at 290 K
    cs, cg, load, lin, mix = 0.6 * np.ones(3), 0.1 * np.ones(3), 0.2 * np.ones(3), 0.05 * np.ones(3), 0.01
    vec = {"frequency": f,
           "onoise_spectrum": np.sqrt(src + cs + cg + load + lin + mix),
           "onoise_rsp": np.sqrt(src / 2), "onoise_rsn": np.sqrt(src / 2),
           "onoise_n.xdut.xcore.xm3.nsg13_lv_nmos": np.sqrt(cs / 2),
           "onoise_n.xdut.xcore.xm3.nsg13_lv_nmos_idid": np.sqrt(cs / 2),     # a part: not counted again
           "onoise_n.xdut.xcore.xm4.nsg13_lv_nmos": np.sqrt(cs / 2),
           "onoise_n.xdut.xcore.xm1.nsg13_lv_nmos": np.sqrt(cg),
           "onoise_r.xdut.xload.xrlp.r1": np.sqrt(load),
           "onoise_rinps": np.sqrt(lin),
           "onoise_n.xmlp1.nsg13_lv_nmos": np.sqrt(mix * np.ones(3))}
    return rf.Plot("synthetic", "Noise Spectral Density Curves", vec)


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_noise_groups_add_up_to_f_minus_1(temp_c):
    groups, nf, (worst, f_worst), _ = size.noise_table(noise_plot(temp_c), temp_c)
    assert groups["CS pair"] == pytest.approx([0.6] * 3)
    assert groups["CG pair"] == pytest.approx([0.1] * 3)
    assert groups["loads"] == pytest.approx([0.2] * 3)
    assert groups["L_IN loss"] == pytest.approx([0.05] * 3)
    assert groups["other"] == pytest.approx([0.01] * 3)
    assert nf == pytest.approx([10 * math.log10(1.96)] * 3)
    assert worst == pytest.approx(10 * math.log10(1.96))


def test_group_of_instance_paths():
    assert size.group_of("n.xdut.xcore.xm4.nsg13_lv_nmos") == "CS pair"
    assert size.group_of("n.xdut.xcore.xm2.nsg13_lv_nmos") == "CG pair"
    assert size.group_of("n.xdut.xcore.xm7.nsg13_lv_nmos") == "cascodes"
    assert size.group_of("n.xdut.xcouple.xrgp.rppd") == "gate resistors"
    assert size.group_of("n.xdut.xbias.xua.nsg13_lv_pmos") == "bias, power-down"
    assert size.group_of("rinnp") == "L_IN loss"
    assert size.group_of("rt3") == "other"


def test_noise_run_without_band_frequencies_raises():
    p = noise_plot(27.0)
    p.vectors["frequency"] = np.array([1e9, 2e9, 3e9])
    with pytest.raises(ngspice.SimulationError):
        size.noise_table(p, 27.0)
