# Column split figure tests on synthetic runs

import pytest

from measure import column, figures
from tests import synthetic
from tests.test_benches import printed, slice_run


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.VDD))


@pytest.mark.parametrize("splits, least", [((0.18, 0.16), 160), ((0.16, 0.18), 160)])
def test_lesser_split_in_both_orders(tmp_path, capsys, splits, least):
    slice_run(tmp_path, splits=splits)
    column.measure(["column.py", str(tmp_path)])
    found = printed(capsys)
    assert found["split_mv"] == pytest.approx(least, abs=1)
    assert found["read_errors"] == 0


def test_wrong_sign_is_negative(tmp_path, capsys):
    slice_run(tmp_path, splits=(0.18, -0.04))
    column.measure(["column.py", str(tmp_path)])
    assert printed(capsys)["split_mv"] == pytest.approx(-40, abs=1)


def test_read_error_is_counted(tmp_path, capsys):
    slice_run(tmp_path, errors=1)
    column.measure(["column.py", str(tmp_path)])
    assert printed(capsys)["read_errors"] == 2


def test_missing_read_fails(tmp_path):
    slice_run(tmp_path)
    log = tmp_path / "host.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if " 0000 " not in line or "idle" in line) + "\n")
    with pytest.raises(figures.FigureError):
        column.measure(["column.py", str(tmp_path)])


def test_garbled_waveform_fails(tmp_path):
    slice_run(tmp_path)
    (tmp_path / "mismatch.raw").write_bytes(b"garbage")
    with pytest.raises(Exception):
        column.measure(["column.py", str(tmp_path)])
