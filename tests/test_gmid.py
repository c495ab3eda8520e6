import csv

import pytest

from sizing import gmid


def write_table(folder, rows):
    with open(folder / "pmos_tt.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=gmid.COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: row.get(name, 0.0) for name in gmid.COLUMNS})


def test_lookup_interpolates_between_points(tmp_path):
    write_table(tmp_path, [
        {"l_um": 1.0, "gm_id": 10.0, "id_w": 4e-6, "vgs": 0.6},
        {"l_um": 1.0, "gm_id": 20.0, "id_w": 2e-7, "vgs": 0.4},
        {"l_um": 2.0, "gm_id": 15.0, "id_w": 9e-9, "vgs": 0.1},
    ])
    point = gmid.lookup("pmos_tt", 1.0, 15.0, folder=tmp_path)
    assert point["vgs"] == pytest.approx(0.5)
    assert point["id_w"] == pytest.approx(2.1e-6)


def test_lookup_outside_range_and_missing_length_fail(tmp_path):
    write_table(tmp_path, [{"l_um": 1.0, "gm_id": 10.0}, {"l_um": 1.0, "gm_id": 20.0}])
    with pytest.raises(ValueError):
        gmid.lookup("pmos_tt", 1.0, 25.0, folder=tmp_path)
    with pytest.raises(KeyError):
        gmid.lookup("pmos_tt", 5.0, 15.0, folder=tmp_path)
