"""ENC estimator tests."""

import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divtail import enc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "enc"

TAU = 1e-6
WHITE = 10e-9
VOLTS_PER_ELECTRON = 1e-9
CHARGE_E = 25000.0

# Figures of channel_summary_5p.txt, labelled by reading each record
CHANNEL_TOTAL = 2.6415749827e-03
CHANNEL_FOLLOWER_POWER = 0.817

# White noise through CR-RC with equal time constants gives vrms^2 = en^2/(8 tau)
EXPECTED_ENC = math.sqrt(WHITE**2 / (8 * TAU)) / VOLTS_PER_ELECTRON


def crrc_spectrum(points_per_decade=200, decades=(0, 12)):
    rows = []
    count = (decades[1] - decades[0]) * points_per_decade
    for index in range(count + 1):
        frequency = 10 ** (decades[0] + index / points_per_decade)
        x = 2 * math.pi * frequency * TAU
        rows.append((frequency, WHITE * x / (1 + x * x)))
    return rows


def crrc_pulse(sign=1.0, baseline=0.0, volts_per_electron=VOLTS_PER_ELECTRON):
    peak = sign * volts_per_electron * CHARGE_E
    rows = []
    for index in range(2001):
        t = index * 5 * TAU / 2000
        rows.append((t, baseline + peak * (t / TAU) * math.exp(1 - t / TAU)))
    return rows


def write_rows(path, rows, header="x y"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for x, y in rows:
            handle.write(f"{x:.12e} {y:.12e}\n")


def write_bench_files(folder, scale_by_cdet=None):
    for cdet in (2, 5, 10):
        factor = 1.0 if scale_by_cdet is None else scale_by_cdet[cdet]
        spectrum = [(f, d * factor) for f, d in crrc_spectrum()]
        write_rows(folder / f"noise_{cdet}p.dat", spectrum, "frequency onoise_spectrum")
        write_rows(folder / f"pulse_{cdet}p.dat", crrc_pulse(), "time vout")


# Known answer

def test_crrc_white_noise_matches_analytic_enc():
    value = enc.enc_electrons(crrc_spectrum(), crrc_pulse(), CHARGE_E)
    assert value == pytest.approx(EXPECTED_ENC, rel=0.01)


def test_double_density_doubles_enc():
    doubled = [(f, 2 * d) for f, d in crrc_spectrum()]
    value = enc.enc_electrons(doubled, crrc_pulse(), CHARGE_E)
    assert value == pytest.approx(2 * EXPECTED_ENC, rel=0.01)


def test_half_gain_doubles_enc():
    value = enc.enc_electrons(crrc_spectrum(), crrc_pulse(volts_per_electron=VOLTS_PER_ELECTRON / 2), CHARGE_E)
    assert value == pytest.approx(2 * EXPECTED_ENC, rel=0.01)


# Swapped signs and directions

def test_negative_pulse_gives_same_enc():
    value = enc.enc_electrons(crrc_spectrum(), crrc_pulse(sign=-1.0), CHARGE_E)
    assert value == pytest.approx(EXPECTED_ENC, rel=0.01)


def test_pulse_on_offset_baseline_is_measured_from_baseline():
    value = enc.enc_electrons(crrc_spectrum(), crrc_pulse(baseline=0.3), CHARGE_E)
    assert value == pytest.approx(EXPECTED_ENC, rel=0.01)


def test_falling_frequencies_give_same_enc(tmp_path):
    path = tmp_path / "falling.dat"
    write_rows(path, list(reversed(crrc_spectrum())))
    value = enc.enc_electrons(enc.read_spectrum(path), crrc_pulse(), CHARGE_E)
    assert value == pytest.approx(EXPECTED_ENC, rel=0.01)


def test_negative_charge_gives_same_enc():
    value = enc.enc_electrons(crrc_spectrum(), crrc_pulse(sign=-1.0), -CHARGE_E)
    assert value == pytest.approx(EXPECTED_ENC, rel=0.01)


# Worst pick in both orders

def test_slope_takes_steeper_step_when_it_comes_first():
    assert enc.worst_slope([(2, 500.0), (5, 800.0), (10, 900.0)]) == pytest.approx(100.0)


def test_slope_takes_steeper_step_when_it_comes_last():
    assert enc.worst_slope([(2, 500.0), (5, 530.0), (10, 930.0)]) == pytest.approx(80.0)


def test_slope_ignores_listing_order():
    assert enc.worst_slope([(10, 930.0), (2, 500.0), (5, 530.0)]) == pytest.approx(80.0)


def test_pulse_peak_picks_larger_excursion_in_both_orders():
    rising_first = [(0, 0.0), (1, 2e-3), (2, -5e-3), (3, 0.0)]
    falling_first = [(0, 0.0), (1, -5e-3), (2, 2e-3), (3, 0.0)]
    assert enc.pulse_peak(rising_first) == pytest.approx(-5e-3)
    assert enc.pulse_peak(falling_first) == pytest.approx(-5e-3)


# Command line

def test_main_prints_figures_and_estimate_labels(tmp_path, capsys):
    write_bench_files(tmp_path, {2: 0.8, 5: 1.0, 10: 1.5})
    assert enc.main(["--dir", str(tmp_path), "--charge-e", str(CHARGE_E)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["enc_e"]) == pytest.approx(EXPECTED_ENC, rel=0.01)
    slope = (1.5 - 1.0) * EXPECTED_ENC / 5
    assert float(figures["enc_slope_e_per_pf"]) == pytest.approx(slope, rel=0.01)
    assert all(line.startswith(("estimate:", "enc_")) for line in out.splitlines())
    assert out.count("estimate:") == 4


# Bad input must fail

@pytest.mark.parametrize("name", [
    "garbled_noise.dat",
    "empty_noise.dat",
    "unordered_noise.dat",
    "negative_noise.dat",
    "one_column_noise.dat",
    "nan_noise.dat",
])
def test_bad_spectrum_is_refused(name):
    with pytest.raises(enc.EncInputError, match=name):
        enc.read_spectrum(CASES / name)


def test_missing_spectrum_is_refused(tmp_path):
    with pytest.raises(enc.EncInputError, match="missing"):
        enc.read_spectrum(tmp_path / "absent.dat")


def test_flat_pulse_is_refused():
    with pytest.raises(enc.EncInputError, match="baseline"):
        enc.enc_electrons(crrc_spectrum(), enc.read_pulse(CASES / "flat_pulse.dat"), CHARGE_E)


def test_backward_pulse_is_refused():
    with pytest.raises(enc.EncInputError, match="time"):
        enc.read_pulse(CASES / "backward_pulse.dat")


def test_main_fails_with_message_on_garbled_file(tmp_path, capsys):
    write_bench_files(tmp_path)
    shutil.copy(CASES / "garbled_noise.dat", tmp_path / "noise_5p.dat")
    assert enc.main(["--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert "noise_5p.dat" in captured.err
    assert "enc_e" not in captured.out


def test_main_fails_when_a_capacitance_is_missing(tmp_path, capsys):
    write_bench_files(tmp_path)
    (tmp_path / "pulse_10p.dat").unlink()
    assert enc.main(["--dir", str(tmp_path)]) != 0
    assert "pulse_10p.dat" in capsys.readouterr().err


# Noise split by block

def test_block_shares_add_device_powers_and_skip_mechanisms():
    totals = enc.read_device_totals(CASES / "noise_summary.txt")
    assert len(totals) == 4
    shares = enc.block_shares(totals)
    assert shares["xfollower"] == pytest.approx(5.0e-04)
    assert shares["xshaper"] == pytest.approx(1.0e-04)
    assert shares["bench"] == pytest.approx(1.0e-05)


def test_channel_summary_reads_both_device_forms():
    totals = enc.read_device_totals(CASES / "channel_summary_5p.txt")
    resistors = [name for name in totals if name.startswith("r.")]
    transistors = [name for name in totals if name.startswith("m.")]
    assert resistors and transistors
    assert not any(name.endswith(("_thermal", "_1overf", ".id", ".1overf")) for name in totals)
    power = sum(volts * volts for volts in totals.values())
    assert math.sqrt(power) == pytest.approx(CHANNEL_TOTAL, rel=0.005)


def test_channel_summary_gives_the_follower_most_of_the_noise():
    shares = enc.block_shares(enc.read_device_totals(CASES / "channel_summary_5p.txt"))
    power = sum(volts * volts for volts in shares.values())
    assert shares["xfollower"] ** 2 / power == pytest.approx(CHANNEL_FOLLOWER_POWER, abs=0.01)
    assert shares["xfollower"] > shares["xshaper"] > shares["xgain"]


def test_summary_missing_a_device_is_refused():
    with pytest.raises(enc.EncInputError, match="channel_summary_5p_short.txt"):
        enc.read_device_totals(CASES / "channel_summary_5p_short.txt")


def test_garbled_channel_summary_is_refused():
    with pytest.raises(enc.EncInputError, match="channel_summary_5p_garbled.txt"):
        enc.read_device_totals(CASES / "channel_summary_5p_garbled.txt")


def test_garbled_summary_is_refused():
    with pytest.raises(enc.EncInputError, match="garbled_summary.txt"):
        enc.read_device_totals(CASES / "garbled_summary.txt")


def test_summary_without_totals_is_refused():
    with pytest.raises(enc.EncInputError, match="no onoise_total line"):
        enc.read_device_totals(CASES / "garbled_noise.dat")


def test_main_fails_when_shares_miss_a_device(tmp_path, capsys):
    write_bench_files(tmp_path)
    shutil.copy(CASES / "channel_summary_5p_short.txt", tmp_path / "summary.txt")
    assert enc.main(["--dir", str(tmp_path), "--shares", "summary.txt"]) != 0
    assert "summary.txt" in capsys.readouterr().err
