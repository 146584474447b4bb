import pytest

from model import plot
from tests.test_post import triangle_pulse, write_wrdata


def test_plot_writes_png_and_figures(tmp_path):
    waves, _ = triangle_pulse(4.0e9)
    write_wrdata(tmp_path / "pulse_code30", {name: value[::4] for name, value in waves.items()})
    png = tmp_path / "pulse.png"
    figures = plot.plot_pulse(tmp_path, "4.0", png)
    assert png.stat().st_size > 1000
    assert figures["code"] == 30
    assert figures["centre_error_pct"] == pytest.approx(0.0, abs=0.3)


def test_plot_of_empty_folder_fails(tmp_path):
    assert plot.main(["plot", str(tmp_path), "4.0", str(tmp_path / "pulse.png")]) == 1
