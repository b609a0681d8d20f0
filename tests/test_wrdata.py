"""wrdata reader and writer"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from cesloadbuffer.measure import MeasurementError, read_wrdata, write_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_complex_vector_of_ngspice_ac_output():
    columns = read_wrdata(CASES / "measure_rc_loopgain.txt", ["loopgain"])
    assert list(columns) == ["frequency", "loopgain"]
    assert columns.scale is columns["frequency"]

    # Compare with ten times a 1 kOhm, 1 nF low-pass
    expected = 10 / (1 + 2j * np.pi * columns.scale * 1e3 * 1e-9)
    assert np.iscomplexobj(columns["loopgain"])
    assert np.allclose(columns["loopgain"], expected, rtol=1e-6)
    assert len(columns.scale) == 101


def test_reads_real_vectors_of_ngspice_tran_output():
    columns = read_wrdata(CASES / "measure_rc_step.txt", ["v(inp)", "v(out)"])
    assert list(columns) == ["time", "v(inp)", "v(out)"]
    assert not np.iscomplexobj(columns["v(out)"])
    assert columns["v(inp)"][0] == pytest.approx(0.2)
    assert np.max(columns["v(inp)"]) == pytest.approx(0.6)


def test_writer_matches_ngspice_layout(tmp_path):
    for name in ["measure_rc_loopgain.txt", "measure_rc_step.txt", "measure_rc_noise.txt"]:
        columns = read_wrdata(CASES / name)
        scale_name, *names = columns
        write_wrdata(tmp_path / name, scale_name, columns.scale, {vector: columns[vector] for vector in names})
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_ngspice_still_writes_the_stored_layout(tmp_path):
    run = subprocess.run(
        ["ngspice", "-b", str(CASES / "measure_rc.sp")],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert run.returncode == 0, run.stdout + run.stderr

    # Compare the fresh files with the stored ones
    for fresh, stored in [
        ("loopgain.txt", "measure_rc_loopgain.txt"),
        ("step.txt", "measure_rc_step.txt"),
        ("noise.txt", "measure_rc_noise.txt"),
    ]:
        new = read_wrdata(tmp_path / fresh)
        old = read_wrdata(CASES / stored)
        assert list(new) == list(old), fresh
        for name in old:
            assert np.allclose(new[name], old[name], rtol=1e-6, atol=1e-15), (fresh, name)
        assert (tmp_path / fresh).read_text().splitlines()[0] == (CASES / stored).read_text().splitlines()[0]
    assert (tmp_path / "step.meta").read_text() == (CASES / "measure_rc_step.meta").read_text()


@pytest.mark.parametrize(
    "case, message",
    [
        ("measure_missing.txt", "no such file"),
        ("measure_empty.txt", "empty file"),
        ("measure_header_only.txt", "0 rows"),
        ("measure_truncated.txt", "cut short"),
        ("measure_garbled.txt", r"line 7: '9.99875174e\+0O' is not a number"),
        ("measure_nonmonotonic.txt", "does not rise at line 7"),
    ],
)
def test_bad_case_files_raise(case, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / case)


def _good_rows(path, rows=20):
    time = np.linspace(0, 1e-6, rows)
    write_wrdata(path, "time", time, {"v(out)": np.sin(time * 1e6), "v(inp)": np.cos(time * 1e6)})
    return path.read_text().splitlines(keepends=True)


def test_short_last_row_with_newline_raises(tmp_path):
    path = tmp_path / "step.txt"
    lines = _good_rows(path)
    lines[-1] = " ".join(lines[-1].split()[:2]) + "\n"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="last row has 2 fields, expected 3"):
        read_wrdata(path)


def test_short_middle_row_raises(tmp_path):
    path = tmp_path / "step.txt"
    lines = _good_rows(path)
    lines[5] = " ".join(lines[5].split()[:1]) + "\n"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="line 6 has 1 fields"):
        read_wrdata(path)


def test_fewer_rows_than_asked_raises(tmp_path):
    path = tmp_path / "step.txt"
    _good_rows(path, rows=20)
    assert len(read_wrdata(path, min_rows=20).scale) == 20
    with pytest.raises(MeasurementError, match="20 rows of data, expected at least 21"):
        read_wrdata(path, min_rows=21)


def test_missing_vector_raises(tmp_path):
    path = tmp_path / "step.txt"
    _good_rows(path)
    with pytest.raises(MeasurementError, match=r"no vector v\(sense\)"):
        read_wrdata(path, ["v(out)", "v(sense)"])
    columns = read_wrdata(path)
    with pytest.raises(MeasurementError, match=r"no vector v\(sense\)"):
        columns["v(sense)"]


def test_not_finite_value_raises(tmp_path):
    path = tmp_path / "step.txt"
    lines = _good_rows(path)
    lines[3] = lines[3].replace(lines[3].split()[2], "nan")
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="line 4: value is not finite"):
        read_wrdata(path)


def test_repeated_time_raises(tmp_path):
    path = tmp_path / "step.txt"
    lines = _good_rows(path)
    lines[4] = lines[3]
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="time does not rise at line 5"):
        read_wrdata(path)


def test_file_without_header_raises(tmp_path):
    path = tmp_path / "step.txt"
    lines = _good_rows(path)
    path.write_text("".join(lines[1:]))
    with pytest.raises(MeasurementError, match="no header line"):
        read_wrdata(path)


def test_blank_row_raises(tmp_path):
    path = tmp_path / "step.txt"
    lines = _good_rows(path)
    lines[8] = "\n"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="line 9 has 0 fields"):
        read_wrdata(path)


def test_complex_and_real_vectors_round_trip(tmp_path):
    path = tmp_path / "loopgain.txt"
    frequency = np.logspace(0, 6, 61)
    loopgain = 1e3 / (1 + 1j * frequency / 10)
    write_wrdata(path, "frequency", frequency, {"loopgain": loopgain, "gain": np.abs(loopgain)})
    assert path.read_text().splitlines()[0].split() == ["frequency", "loopgain", "loopgain", "gain"]

    columns = read_wrdata(path)
    assert list(columns) == ["frequency", "loopgain", "gain"]
    assert np.allclose(columns["loopgain"], loopgain, rtol=1e-8)
    assert np.allclose(columns["gain"], np.abs(loopgain), rtol=1e-8)
