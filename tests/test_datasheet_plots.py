import pytest

from tools import datasheet_plots as plots

HEADER = "row,where,value,unit,netlist\n"
TRIPS = "".join(f"read_trip,{corner},{3 + index / 10},kOhm,schematic\n" for index, corner in enumerate(plots.CORNERS))


def write(folder, text):
    (folder / "values.csv").write_text(text)
    return folder


def test_reads_rows(tmp_path):
    rows = plots.read_values(write(tmp_path, HEADER + TRIPS))
    assert plots.at_corners(rows, "read_trip") == {"tt": 3.0, "slow": 3.1, "fast": 3.2, "sf": 3.3, "fs": 3.4}


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values(tmp_path)


def test_missing_folder_fails_before_plotting(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.main([str(tmp_path / "nothing"), "--out", str(tmp_path), "--only", "trip"])


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row;where;value;unit;netlist\n" + TRIPS, "header"),
    (HEADER, "no rows"),
    (HEADER + "read_trip,tt,3.1,kOhm\n", "fields"),
    (HEADER + "read_trip,tt,about 3,kOhm,schematic\n", "not a number"),
    (HEADER + "read_trip,tt,nan,kOhm,schematic\n", "nan"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_values(write(tmp_path, text))


def test_missing_or_repeated_corner_fails(tmp_path):
    rows = plots.read_values(write(tmp_path, HEADER + TRIPS.replace("read_trip,fs", "read_trip,ff")))
    with pytest.raises(plots.PlotError, match="no value at fs"):
        plots.at_corners(rows, "read_trip")
    rows = plots.read_values(write(tmp_path, HEADER + TRIPS + "read_trip,tt,3.9,kOhm,schematic\n"))
    with pytest.raises(plots.PlotError, match="twice"):
        plots.at_corners(rows, "read_trip")


@pytest.mark.parametrize("first, second", [(2.9, 3.4), (3.4, 2.9)])
def test_bounds_in_either_order(tmp_path, first, second):
    text = HEADER + f'read_trip_3sigma,"tt, 3sigma of 30 samples",{first},kOhm,schematic\n'
    text += f'read_trip_3sigma,"tt, 3sigma of 30 samples",{second},kOhm,schematic\n'
    rows = plots.read_values(write(tmp_path, text))
    assert plots.bounds(rows, "read_trip_3sigma") == {"tt": (2.9, 3.4)}


def test_one_bound_fails(tmp_path):
    text = HEADER + 'read_trip_3sigma,"tt, 3sigma of 30 samples",2.9,kOhm,schematic\n'
    rows = plots.read_values(write(tmp_path, text))
    with pytest.raises(plots.PlotError, match="1 bounds"):
        plots.bounds(rows, "read_trip_3sigma")


def test_waves_refuses_a_short_line(tmp_path):
    path = tmp_path / "read.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.3\n")
    with pytest.raises(plots.PlotError, match="2 vectors"):
        plots.waves(path, ["bl", "ref"])
    path.write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.5\n")
    assert plots.waves(path, ["bl", "ref"])["ref"] == [0.2, 0.5]
    assert plots.sample(plots.waves(path, ["bl", "ref"]), "bl", 0.5e-9) == pytest.approx(0.2)


# printed by signoff sim of the model bench at tt, extracted column
TT = {"read_trip_kohm": 3.20771, "read_trip_sigma_pct": 1.9055, "wafer_pvr_trip_kohm": 9.90672,
      "wafer_pvr_mismatch_sigma_pct": 1.16806, "unblown_link_ohm": 284.41, "unblown_link_sigma_ohm": 20.926}


def test_drift_rates_rise_with_drift():
    rates = plots.drift_rates(TT | {"read_fail_log10": -7.88372}, [1.25, 2.0, 3.0])
    assert rates[0] == pytest.approx(-7.88372, abs=0.01)
    assert rates[0] < rates[1] < rates[2] < 0


def test_drift_rates_refuse_a_different_printed_rate():
    with pytest.raises(plots.PlotError, match="printed"):
        plots.drift_rates(TT | {"read_fail_log10": -5.0}, [1.25])
