# ------------------------------------------------------------------------------
# test_lookup.py: gm/ID table reading and interpolation
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from design import lookup
from design.lookup import TableError
from design.tables import SimulationError, read_sweep

NMOS = "sg13_lv_nmos"
NOTE = "# {device} at {corner} (made up for the tests)"
HEADER = ",".join(lookup.COLUMNS)
LENGTHS = (0.13, 0.5, 1.0)
DRAINS = (0.2, 0.6)


# Made-up device with known answers: gm/ID falls as a line in VGS, current
# density is a line in VGS and VDS and goes as 1/L, fT as 1/L^2 and gain as L.
def density(vgs, vds, length):
    return (1 + 100 * vgs) * (1 + vds) / length


def gm_over_id(vgs, peaked):
    if peaked and vgs < 0.1:
        return 10 + 90 * vgs
    return 20 - 10 * vgs


def rows(peaked=False):
    out = []
    for length in LENGTHS:
        for vds in DRAINS:
            for vgs in np.round(np.arange(0, 1.2001, 0.01), 4):
                out.append(f"{length:g},{vgs:.4f},{vds:.4f},{density(vgs, vds, length):.10e},"
                           f"{gm_over_id(vgs, peaked):.10e},{10 * length * (1 + vds):.10e},"
                           f"{1e9 * (1 + 10 * vgs) / length ** 2:.10e},{0.1 + 0.2 * vgs:.10e}")
    return out


def write(folder, body, device=NMOS, corner="tt", header=HEADER):
    path = folder / f"{device}_{corner}.csv"
    path.write_text("\n".join([NOTE.format(device=device, corner=corner), header, *body]) + "\n")
    return path


@pytest.fixture
def folder(tmp_path):
    write(tmp_path, rows())
    return tmp_path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_width_for_a_current_at_a_table_length(folder):
    # gm/ID 12 sits at VGS 0.8, 81 x 1.6 / 0.5 = 259.2 A/m, so 1 mA needs 3.858 um
    width = lookup.width_for(NMOS, "tt", 0.5, 1e-3, 12.0, folder=folder)
    assert width == pytest.approx(1e-3 / 259.2 * 1e6, rel=1e-9)
    assert lookup.current_density_at(NMOS, "tt", 0.5, 12.0, folder=folder) == \
        pytest.approx(259.2, rel=1e-9)


def test_between_grid_points_of_vgs(folder):
    # gm/ID 11.95 lies halfway between two VGS points, at 0.805 V
    assert lookup.vgs_at(NMOS, "tt", 0.13, 11.95, folder=folder) == pytest.approx(0.805, abs=1e-9)
    assert lookup.vdsat_at(NMOS, "tt", 0.13, 11.95, folder=folder) == pytest.approx(0.261, abs=1e-9)


def test_between_lengths_follows_the_power_law(folder):
    ft = lookup.ft_at(NMOS, "tt", 0.26, 15.0, folder=folder)
    assert ft == pytest.approx(1e9 * 6 / 0.26 ** 2, rel=1e-9)
    assert lookup.gain_at(NMOS, "tt", 0.26, 15.0, folder=folder) == \
        pytest.approx(10 * 0.26 * 1.6, rel=1e-9)
    assert lookup.current_density_at(NMOS, "tt", 0.7, 15.0, folder=folder) == \
        pytest.approx(density(0.5, 0.6, 0.7), rel=1e-9)


def test_vds_defaults_to_the_upper_sweep_and_interpolates(folder):
    upper = lookup.current_density_at(NMOS, "tt", 1.0, 15.0, folder=folder)
    lower = lookup.current_density_at(NMOS, "tt", 1.0, 15.0, vds=0.2, folder=folder)
    middle = lookup.current_density_at(NMOS, "tt", 1.0, 15.0, vds=0.3, folder=folder)
    assert upper == pytest.approx(density(0.5, 0.6, 1.0), rel=1e-9)
    assert lower == pytest.approx(density(0.5, 0.2, 1.0), rel=1e-9)
    assert middle == pytest.approx(density(0.5, 0.3, 1.0), rel=1e-9)


def test_gm_over_id_is_read_above_its_peak(tmp_path):
    # Below its peak at VGS 0.1 the made-up gm/ID rises, as leakage makes it do
    write(tmp_path, rows(peaked=True))
    assert lookup.vgs_at(NMOS, "tt", 0.5, 15.0, folder=tmp_path) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(TableError):
        lookup.vgs_at(NMOS, "tt", 0.5, 19.5, folder=tmp_path)


def test_gm_over_id_at_a_current_density_inverts_the_width(folder):
    target = density(0.33, 0.6, 0.5)
    assert lookup.gm_over_id_at(NMOS, "tt", 0.5, target, folder=folder) == \
        pytest.approx(20 - 3.3, rel=1e-9)


def test_gm_per_width_is_derived(folder):
    value = lookup.value_at(NMOS, "tt", 1.0, "gm_per_width_s_per_m", "vgs_v", 0.5, folder=folder)
    assert value == pytest.approx(15 * density(0.5, 0.6, 1.0), rel=1e-9)


def test_row_order_does_not_matter(tmp_path):
    forward, backward = tmp_path / "forward", tmp_path / "backward"
    forward.mkdir()
    backward.mkdir()
    write(forward, rows())
    write(backward, rows()[::-1])
    for length in (0.13, 0.3, 0.8):
        assert lookup.ft_at(NMOS, "tt", length, 13.3, folder=forward) == \
            pytest.approx(lookup.ft_at(NMOS, "tt", length, 13.3, folder=backward), rel=1e-12)


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

def test_worst_picks_the_highest_and_lowest_in_both_orders():
    assert lookup.worst({"ss": 0.21, "ff": 0.13}) == ("ss", 0.21)
    assert lookup.worst({"ff": 0.13, "ss": 0.21}) == ("ss", 0.21)
    assert lookup.worst({"ss": 0.21, "ff": 0.13}, highest=False) == ("ff", 0.13)
    assert lookup.worst({"ff": 0.13, "ss": 0.21}, highest=False) == ("ff", 0.13)


def test_worst_refuses_empty_or_failed_figures():
    with pytest.raises(TableError):
        lookup.worst({})
    with pytest.raises(TableError):
        lookup.worst({"tt": 1.0, "ss": math.nan})
    with pytest.raises(TableError):
        lookup.worst({"tt": 1.0, "ss": None})


# ------------------------------------------------------------------------------
# Outside the table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length, gm_over_id, vds", [
    (0.10, 12.0, None),
    (1.20, 12.0, None),
    (0.50, 25.0, None),
    (0.50, 7.0, None),
    (0.50, 12.0, 0.1),
    (0.50, 12.0, 0.7),
])
def test_a_point_outside_the_table_fails(folder, length, gm_over_id, vds):
    with pytest.raises(TableError):
        lookup.current_density_at(NMOS, "tt", length, gm_over_id, vds=vds, folder=folder)


def test_a_current_must_be_positive(folder):
    with pytest.raises(TableError):
        lookup.width_for(NMOS, "tt", 0.5, -1e-3, 12.0, folder=folder)


# ------------------------------------------------------------------------------
# Missing and garbled tables
# ------------------------------------------------------------------------------

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        lookup.width_for(NMOS, "tt", 0.5, 1e-3, 12.0, folder=tmp_path)
    with pytest.raises(TableError):
        lookup.read_table(tmp_path / "none.csv")


def garble(body, index, old, new):
    body = list(body)
    body[index] = body[index].replace(old, new, 1)
    return body


@pytest.mark.parametrize("case", [
    "no column", "text", "nan", "short row", "negative", "repeated vgs", "missing vds", "empty",
    "no note",
])
def test_a_garbled_table_fails(tmp_path, case):
    body = rows()
    header = HEADER
    if case == "no column":
        header = HEADER.replace(",ft_hz", "")
        body = [",".join(line.split(",")[:6] + line.split(",")[7:]) for line in body]
    elif case == "text":
        body = garble(body, 40, ",", ",x")
    elif case == "nan":
        body[40] = ",".join(body[40].split(",")[:4] + ["nan"] + body[40].split(",")[5:])
    elif case == "short row":
        body[40] = ",".join(body[40].split(",")[:-1])
    elif case == "negative":
        body[40] = ",".join(body[40].split(",")[:3] + ["-1.0"] + body[40].split(",")[4:])
    elif case == "repeated vgs":
        body[41] = body[40]
    elif case == "missing vds":
        body = [line for line in body if not (line.startswith("0.5,") and ",0.2000," in line)]
    elif case == "empty":
        body = []
    path = write(tmp_path, body, header=header)
    if case == "no note":
        path.write_text("\n".join([header, *body]) + "\n")
    with pytest.raises(TableError):
        lookup.read_table(path)


def test_a_table_of_another_corner_or_device_fails(tmp_path):
    path = write(tmp_path, rows(), corner="ss")
    path.rename(tmp_path / f"{NMOS}_tt.csv")
    with pytest.raises(TableError):
        lookup.ft_at(NMOS, "tt", 0.5, 12.0, folder=tmp_path)
    write(tmp_path, rows(), device="sg13_lv_pmos")
    (tmp_path / "sg13_lv_pmos_tt.csv").rename(tmp_path / f"{NMOS}_ff.csv")
    with pytest.raises(TableError):
        lookup.ft_at(NMOS, "ff", 0.5, 12.0, folder=tmp_path)


def test_a_column_that_is_not_monotonic_cannot_be_inverted(tmp_path):
    body = [",".join(line.split(",")[:3] + ["5.0"] + line.split(",")[4:]) for line in rows()]
    write(tmp_path, body)
    with pytest.raises(TableError):
        lookup.gm_over_id_at(NMOS, "tt", 0.5, 5.0, folder=tmp_path)


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

DELAYS = "# FO4 delay (made up for the tests)\n" + ",".join(lookup.DELAY_COLUMNS) + "\n"


def test_fo4_delay_in_seconds(tmp_path):
    (tmp_path / "delays.csv").write_text(DELAYS + "tt,1.2,27,80,76,78\nss,1.14,125,110,106,108\n")
    assert lookup.fo4_delay("tt", tmp_path) == pytest.approx(78e-12, rel=1e-12)
    assert lookup.fo4_delay("ss", tmp_path) == pytest.approx(108e-12, rel=1e-12)
    with pytest.raises(TableError):
        lookup.fo4_delay("ff", tmp_path)


@pytest.mark.parametrize("body", [
    "tt,1.2,27,80,76,x\n",
    "tt,1.2,27,80,76,-78\n",
    "tt,1.2,27,80,76,78\ntt,1.2,27,80,76,79\n",
    "tt,1.2,27,80,76\n",
])
def test_garbled_delays_fail(tmp_path, body):
    (tmp_path / "delays.csv").write_text(DELAYS + body)
    with pytest.raises(TableError):
        lookup.fo4_delay("tt", tmp_path)


def test_missing_delays_fail(tmp_path):
    with pytest.raises(TableError):
        lookup.fo4_delay("tt", tmp_path)


# ------------------------------------------------------------------------------
# ngspice sweep data
# ------------------------------------------------------------------------------

def sweep_file(path, corner="tt", drop=None, points=None):
    from design.tables import CORNERS, QUANTITIES, instances, probe
    vdd = CORNERS[corner]["vdd"]
    vgs = np.round(np.arange(0, vdd + 0.005, 0.01), 4) if points is None else points
    names, columns = ["v-sweep"], [vgs]
    for index, length, vds in instances(corner):
        for quantity in QUANTITIES:
            name = probe(NMOS, index, quantity)
            if name == drop:
                continue
            names.append(name)
            columns.append({"ids": 1e-6 * (1 + vgs), "gm": 1e-5 * (1 + vgs), "gds": 1e-7 + 0 * vgs,
                            "cgg": 1e-15 + 0 * vgs, "cgsol": 0.5e-15 + 0 * vgs,
                            "cgdol": 0.5e-15 + 0 * vgs, "vdss": 0.1 + 0 * vgs}[quantity])
    table = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n"
                    + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in table) + "\n")
    return path


def test_sweep_data_give_the_columns(tmp_path):
    out = read_sweep(sweep_file(tmp_path / "sweep.dat"), NMOS, "tt")
    assert len(out) == 10 * 121
    length, vgs, vds, current, gm_over_id, gain, ft, vdsat = out[0]
    assert current == pytest.approx(1e-6 / 10e-6, rel=1e-9)
    assert gm_over_id == pytest.approx(10.0, rel=1e-9)
    assert gain == pytest.approx(100.0, rel=1e-9)
    assert ft == pytest.approx(1e-5 / (2 * math.pi * 2e-15), rel=1e-9)


def test_sweep_data_with_a_missing_column_fail(tmp_path):
    from design.tables import probe
    with pytest.raises(SimulationError):
        read_sweep(sweep_file(tmp_path / "sweep.dat", drop=probe(NMOS, 3, "gds")), NMOS, "tt")


def test_a_short_or_missing_sweep_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_sweep(sweep_file(tmp_path / "sweep.dat", points=np.arange(0, 1.0, 0.01)), NMOS, "tt")
    with pytest.raises(SimulationError):
        read_sweep(tmp_path / "none.dat", NMOS, "tt")
