"""Noise summary script"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noise_summary  # noqa: E402
from noise_summary import NoiseError  # noqa: E402

WHITE = 1e-6


def write_spectrum(path, frequency, density):
    lines = [" frequency         onoise_spectrum  "]
    lines += [f" {f:.10e}  {s:.10e} " for f, s in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


def write_totals(path, totals):
    lines = ["Title: * bobra vf against vr noise", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(totals)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(totals)]
    lines += ["Values:"]
    values = list(totals.values())
    lines += [f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_log(path, low_uv, high_uv, extra=""):
    path.write_text(
        "Note: Starting dynamic gmin stepping\n"
        "Note: Dynamic gmin stepping completed\n"
        f"{extra}"
        f"low: ngspice onoise_total = {low_uv} uV rms\n"
        f"high: ngspice onoise_total = {high_uv} uV rms\n"
        "wrote the spectra and totals of both ranges\n")


def white_folder(tmp_path, low_uv=1000, high_uv=500):
    """A run folder with white densities of 1 and 0.5 uV/sqrt(Hz) from 10 uHz to 1 MHz."""
    folder = tmp_path / "tt"
    folder.mkdir()
    frequency = np.logspace(-5, 6, 221)
    write_spectrum(folder / "noise_low.txt", frequency, np.full_like(frequency, WHITE))
    write_spectrum(folder / "noise_high.txt", frequency, np.full_like(frequency, WHITE / 2))
    totals = {"onoise_total": 1e-3, "onoise_total_rlead": 1e-9, "onoise_total_rlead_thermal": 1e-9}
    write_totals(folder / "noise_low_totals.raw", totals)
    write_totals(folder / "noise_high_totals.raw", totals)
    write_log(folder / "noise.log", low_uv, high_uv)
    return folder


def test_white_density_gives_its_rms(tmp_path):
    print("1 uV/sqrt(Hz) from 1 Hz to 1 MHz is 1 mV rms")
    path = tmp_path / "white.txt"
    write_spectrum(path, np.logspace(0, 6, 121), np.full(121, WHITE))
    frequency, density = noise_summary.read_spectrum(path)
    assert noise_summary.band_rms(frequency, density) == pytest.approx(WHITE * math.sqrt(1e6 - 1), rel=1e-6)


def test_sub_band_of_a_white_density(tmp_path):
    print("1 uV/sqrt(Hz) from 1 kHz to 1 MHz, off the grid at both ends")
    frequency = np.logspace(0, 6, 121)
    density = np.full_like(frequency, WHITE)
    rms = noise_summary.band_rms(frequency, density, low=1.1e3, high=9.3e5)
    assert rms == pytest.approx(WHITE * math.sqrt(9.3e5 - 1.1e3), rel=1e-6)


def test_flicker_density_gives_its_rms():
    print("1e-12 V2 / f from 1 mHz to 1 kHz")
    frequency = np.logspace(-3, 3, 61)
    density = np.sqrt(1e-12 / frequency)
    rms = noise_summary.band_rms(frequency, density)
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e6)), rel=1e-6)
    print("and its density between points")
    assert noise_summary.spot(frequency, density, 0.37) == pytest.approx(math.sqrt(1e-12 / 0.37), rel=1e-9)
    with pytest.raises(NoiseError):
        noise_summary.spot(frequency, density, 2e3)


def test_worst_picks_the_largest_in_either_order():
    small = {"corner": "tt", "range": "high", "rms_mv": 0.06}
    large = {"corner": "fast", "range": "low", "rms_mv": 0.13}
    assert noise_summary.worst([small, large]) is large
    assert noise_summary.worst([large, small]) is large
    with pytest.raises(NoiseError):
        noise_summary.worst([])


def test_contributors_rank_generators_and_skip_device_sums():
    print("a device sum larger than its generators is left out")
    totals = {
        "onoise_total": 1.3e-4,
        "onoise_total_n.xdiode.nsg13_hv_pmos": 4.6e-2,
        "onoise_total_n.xdiode.nsg13_hv_pmos_flicker": 8.2e-5,
        "onoise_total_n.xdiode.nsg13_hv_pmos_idid": 2.0e-5,
        "onoise_total_n.xsink.nsg13_hv_nmos_idid": 3.0e-5,
    }
    assert noise_summary.contributors(totals, 2) == [
        ("n.xdiode.nsg13_hv_pmos_flicker", 8.2e-5), ("n.xsink.nsg13_hv_nmos_idid", 3.0e-5)]
    reversed_totals = dict(reversed(list(totals.items())))
    assert noise_summary.contributors(reversed_totals, 2) == noise_summary.contributors(totals, 2)


def test_totals_file_round_trip(tmp_path):
    path = tmp_path / "totals.raw"
    totals = {"onoise_total": 1.25e-4, "onoise_total_n.xr.nr1_body 1/f noise": 2.5e-6}
    write_totals(path, totals)
    assert noise_summary.read_totals(path) == pytest.approx(totals)


def test_run_folder_gives_the_table(tmp_path, capsys):
    folder = white_folder(tmp_path)
    assert noise_summary.main([str(folder)]) == 0
    output = capsys.readouterr().out
    assert "| tt | low | 1e-05 to 1e+06 | 1 | 1 | 70 |" in output
    assert "| tt | high | 1e-05 to 1e+06 | 0.5 | 0.5 | 140 |" in output
    assert "| tt | low | 1 | 1 | 1 | 1 |" in output
    assert "largest: 1 mV rms at tt on the low range" in output


def test_run_folder_disagreeing_with_ngspice_fails(tmp_path, capsys):
    print("ngspice's total at twice the integral")
    folder = white_folder(tmp_path, low_uv=2000)
    assert noise_summary.main([str(folder)]) == 1
    assert "ngspice gives 2000.00 uV rms" in capsys.readouterr().out


@pytest.mark.parametrize("extra", ["Note: Transient op started\n", "Warning: source stepping failed\n",
                                   "not the armed operating point on the low range\n"])
def test_log_of_a_failed_operating_point_fails(tmp_path, extra):
    path = tmp_path / "noise.log"
    write_log(path, 127, 62, extra)
    with pytest.raises(NoiseError):
        noise_summary.check_log(path)


def test_log_totals_in_volts(tmp_path):
    path = tmp_path / "noise.log"
    write_log(path, 127.3, 61.9)
    assert noise_summary.check_log(path) == pytest.approx({"low": 127.3e-6, "high": 61.9e-6})


def test_unfinished_log_fails(tmp_path):
    path = tmp_path / "noise.log"
    path.write_text("low: ngspice onoise_total = 127 uV rms\n")
    with pytest.raises(NoiseError):
        noise_summary.check_log(path)
    with pytest.raises(NoiseError):
        noise_summary.check_log(tmp_path / "no_such.log")


@pytest.mark.parametrize("text", [
    "",
    "frequency value\n1 1e-6\n10 1e-6\n",
    " frequency onoise_spectrum\n1 1e-6\n10 abc\n",
    " frequency onoise_spectrum\n1 1e-6 3\n10 1e-6 3\n",
    " frequency onoise_spectrum\n10 1e-6\n1 1e-6\n",
    " frequency onoise_spectrum\n1 1e-6\n",
    " frequency onoise_spectrum\n1 1e-6\n10 -1e-6\n",
    " frequency onoise_spectrum\n1 1e-6\n10 nan\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise_low.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        noise_summary.read_spectrum(path)


def test_missing_files_fail(tmp_path, capsys):
    folder = white_folder(tmp_path)
    (folder / "noise_high.txt").unlink()
    assert noise_summary.main([str(folder)]) == 1
    assert "no such spectrum" in capsys.readouterr().out
    with pytest.raises(NoiseError):
        noise_summary.read_totals(tmp_path / "no_such.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Variables:\n\t0\tv(onoise_total)\tvoltage\nValues:\n 0\t1e-4\n\t2e-4\n")
    with pytest.raises(NoiseError):
        noise_summary.read_totals(garbled)
