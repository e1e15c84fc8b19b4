import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tc_box  # noqa: E402

TEMPERATURES = [-20, 0, 15, 27, 45, 65, 85]


def linear(ppm, nominal=1.2):
    return [(t, nominal * (1 + ppm * 1e-6 * (t - 27))) for t in TEMPERATURES]


def test_linear_slope_returns_its_coefficient():
    assert tc_box.box_tc_ppm(linear(50)) == pytest.approx(50, rel=2e-3)


def test_factor_of_two_is_seen():
    assert tc_box.box_tc_ppm(linear(20)) == pytest.approx(20, rel=2e-3)
    assert tc_box.box_tc_ppm(linear(40)) == pytest.approx(40, rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_extremes_in_both_orders(sign):
    points = linear(sign * 30)
    assert tc_box.box_tc_ppm(points) == pytest.approx(30, rel=2e-3)
    assert tc_box.box_tc_ppm(list(reversed(points))) == pytest.approx(30, rel=2e-3)


def test_bow_with_peak_inside():
    # parabola peaking at 27 C: extremes are the peak and the hotter end
    points = [(t, 1.2 - 1e-6 * (t - 27) ** 2) for t in TEMPERATURES]
    span = 1e-6 * 58 ** 2
    expected = span / (sum(v for _, v in points) / len(points) * 105) * 1e6
    assert tc_box.box_tc_ppm(points) == pytest.approx(expected, rel=1e-6)


def test_too_few_points_fail():
    with pytest.raises(ValueError):
        tc_box.box_tc_ppm(linear(10)[:5])


def test_short_span_fails():
    points = [(t, 1.2) for t in [0, 10, 20, 30, 40, 85]]
    with pytest.raises(ValueError):
        tc_box.box_tc_ppm(points)


def test_failed_measure_marker_fails():
    points = linear(10)
    points[3] = (27, 1e9)
    with pytest.raises(ValueError):
        tc_box.box_tc_ppm(points)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tc_points.txt"
    path.write_text("-20 1.2\n0 1.2\n15\n27 1.2\n")
    with pytest.raises(ValueError):
        tc_box.read_points(path)


def test_script_exits_nonzero_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tc_box.py"), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "tc_ppm" not in result.stdout


def test_script_prints_figure(tmp_path):
    path = tmp_path / "tc_points.txt"
    path.write_text("".join(f"{t} {v}\n" for t, v in linear(25)))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tc_box.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "tc_ppm"
    assert float(value) == pytest.approx(25, rel=2e-3)
