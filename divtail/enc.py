#!/usr/bin/env python3
"""ENC estimator for the divtail channel."""

import argparse
import math
import os
import sys

ELECTRON_CHARGE = 1.602176634e-19


class EncInputError(Exception):
    """An input file that can't give a trustworthy number."""


def read_columns(path, what):
    if not os.path.isfile(path):
        raise EncInputError(f"{path}: missing {what} file")

    rows = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue

            # Allow one header line of vector names
            if not rows and number == 1 and not _is_number(fields[0]):
                continue

            if len(fields) < 2:
                raise EncInputError(f"{path}:{number}: {what} line has {len(fields)} column, needs 2")
            try:
                x, y = float(fields[0]), float(fields[1])
            except ValueError:
                raise EncInputError(f"{path}:{number}: {what} line is not numeric: {line.strip()!r}") from None
            if not (math.isfinite(x) and math.isfinite(y)):
                raise EncInputError(f"{path}:{number}: {what} line holds a non-finite value")
            rows.append((x, y))

    if len(rows) < 3:
        raise EncInputError(f"{path}: {what} has {len(rows)} data lines, needs at least 3")
    return rows


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_spectrum(path):
    rows = read_columns(path, "noise spectrum")

    # Accept either sweep direction, nothing in between
    frequencies = [f for f, _ in rows]
    rising = all(b > a for a, b in zip(frequencies, frequencies[1:]))
    falling = all(b < a for a, b in zip(frequencies, frequencies[1:]))
    if falling:
        rows.reverse()
    elif not rising:
        raise EncInputError(f"{path}: frequencies are not monotonic")

    if rows[0][0] <= 0:
        raise EncInputError(f"{path}: frequency {rows[0][0]} is not positive")
    for frequency, density in rows:
        if density < 0:
            raise EncInputError(f"{path}: negative noise density {density} at {frequency} Hz")
    return rows


def read_pulse(path):
    rows = read_columns(path, "pulse")
    times = [t for t, _ in rows]
    if not all(b > a for a, b in zip(times, times[1:])):
        raise EncInputError(f"{path}: time does not rise")
    return rows


def rms_noise(spectrum):
    """Integrate the squared density (V/rtHz) by trapezoids; returns V rms."""
    total = 0.0
    for (f0, d0), (f1, d1) in zip(spectrum, spectrum[1:]):
        total += 0.5 * (d0 * d0 + d1 * d1) * (f1 - f0)
    return math.sqrt(total)


def pulse_peak(pulse):
    """Largest excursion from the first sample, with its sign."""
    baseline = pulse[0][1]
    peak = max((v - baseline for _, v in pulse), key=abs)
    if peak == 0:
        raise EncInputError("pulse never leaves its baseline")
    return peak


def enc_electrons(spectrum, pulse, charge_e):
    if charge_e == 0:
        raise EncInputError("charge of the test pulse is zero")
    per_electron = abs(pulse_peak(pulse)) / abs(charge_e)
    return rms_noise(spectrum) / per_electron


def worst_slope(points):
    """Steepest ENC rise between neighbouring capacitances, e/pF."""
    ordered = sorted(points)
    if len(ordered) < 2:
        raise EncInputError("the slope needs at least two capacitances")
    slopes = []
    for (c0, e0), (c1, e1) in zip(ordered, ordered[1:]):
        if c1 == c0:
            raise EncInputError(f"capacitance {c0} pF given twice")
        slopes.append((e1 - e0) / (c1 - c0))
    return max(slopes)


SUMMARY_TOTAL = "onoise_total"
POWER_TOLERANCE = 0.01


def read_device_totals(path):
    """Integrated output noise per device from ngspice's noise summary, V rms.

    ngspice names a resistor's total onoise_total_r.<path> and a BSIM4
    MOSFET's onoise_total.m.<path>, each followed by lines for its mechanisms.
    One total is kept for each device, and their powers must add up to
    onoise_total within POWER_TOLERANCE.
    """
    if not os.path.isfile(path):
        raise EncInputError(f"{path}: missing noise summary file")
    entries = {}
    total = None
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            name, equals, value = line.partition("=")
            name = name.strip()
            if not equals or not name.startswith(SUMMARY_TOTAL):
                continue
            try:
                volts = float(value)
            except ValueError:
                raise EncInputError(f"{path}:{number}: summary line is not numeric: {line.strip()!r}") from None
            if not math.isfinite(volts) or volts < 0:
                raise EncInputError(f"{path}:{number}: summary value {volts} is not a noise voltage")
            if name == SUMMARY_TOTAL:
                total = volts
                continue
            separator, device = name[len(SUMMARY_TOTAL):len(SUMMARY_TOTAL) + 1], name[len(SUMMARY_TOTAL) + 1:]
            if separator not in "._" or not device:
                raise EncInputError(f"{path}:{number}: summary name {name!r} has neither form")
            if device in entries and entries[device] != volts:
                raise EncInputError(f"{path}:{number}: device {device} has two different totals")
            entries[device] = volts
    if total is None:
        raise EncInputError(f"{path}: no {SUMMARY_TOTAL} line")
    if not entries:
        raise EncInputError(f"{path}: no device totals")

    # Drop the mechanism lines (rbody_thermal, msky130_fd_pr__nfet_01v8.id)
    devices = {name: volts for name, volts in entries.items() if not _is_mechanism(name, entries)}

    power = sum(volts * volts for volts in devices.values())
    if total == 0 or abs(power / (total * total) - 1) > POWER_TOLERANCE:
        raise EncInputError(f"{path}: device totals add up to {math.sqrt(power):.6g} V rms, "
                            f"not the {total:.6g} V rms of {SUMMARY_TOTAL}")
    return devices


def _is_mechanism(name, entries):
    for cut in range(len(name) - 1, 0, -1):
        if name[cut] in "._" and name[:cut] in entries:
            return name[cut + 1:].isalnum()
    return False


def block_shares(device_totals, instance_prefix="xcore."):
    """Sum device noise powers by the block instance that holds each device."""
    powers = {}
    for device, volts in device_totals.items():
        _, found, rest = device.partition(instance_prefix)
        block = rest.split(".")[0] if found else "bench"
        powers[block] = powers.get(block, 0.0) + volts * volts
    return {block: math.sqrt(power) for block, power in powers.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate ENC from ngspice .noise and delta-pulse data.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder with noise_<C>p.dat and pulse_<C>p.dat (default: $SIGNOFF_DIR)")
    parser.add_argument("--charge-e", type=float, default=25000.0,
                        help="charge of the delta pulse in electrons")
    parser.add_argument("--cdet", type=float, nargs="+", default=[2.0, 5.0, 10.0],
                        help="detector capacitances in pF")
    parser.add_argument("--nominal", type=float, default=5.0,
                        help="capacitance of the main ENC figure, pF")
    parser.add_argument("--shares", metavar="FILE",
                        help="noise summary at the nominal capacitance, split by block")
    args = parser.parse_args(argv)

    if args.nominal not in args.cdet:
        parser.error(f"--nominal {args.nominal} is not among --cdet")

    points = []
    try:
        for cdet in args.cdet:
            tag = f"{cdet:g}p"
            spectrum = read_spectrum(os.path.join(args.dir, f"noise_{tag}.dat"))
            pulse = read_pulse(os.path.join(args.dir, f"pulse_{tag}.dat"))
            value = enc_electrons(spectrum, pulse, args.charge_e)
            print(f"estimate: ENC at {cdet:g} pF is {value:.1f} e rms "
                  f"({rms_noise(spectrum) * 1e6:.1f} uV rms over {abs(pulse_peak(pulse)) * 1e3:.2f} mV "
                  f"for {args.charge_e:g} e)")
            points.append((cdet, value))
        slope = worst_slope(points)

        # Split the nominal ENC by block
        shares = {}
        if args.shares:
            tag = f"{args.nominal:g}p"
            pulse = read_pulse(os.path.join(args.dir, f"pulse_{tag}.dat"))
            per_electron = abs(pulse_peak(pulse)) / abs(args.charge_e)
            totals = read_device_totals(os.path.join(args.dir, args.shares))
            shares = {block: volts / per_electron for block, volts in block_shares(totals).items()}
    except EncInputError as error:
        print(f"enc: error: {error}", file=sys.stderr)
        return 1

    # Print the figures that the limits name
    nominal = dict(points)[args.nominal]
    for cdet, value in points:
        print(f"enc_{cdet:g}pf_e = {value:.2f}")
    print(f"estimate: ENC slope {slope:.2f} e/pF, steepest step from {min(args.cdet):g} to {max(args.cdet):g} pF")
    for block, value in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"estimate: {block} contributes {value:.1f} e rms at {args.nominal:g} pF")
        print(f"share_{block}_e = {value:.2f}")
    print(f"enc_e = {nominal:.2f}")
    print(f"enc_slope_e_per_pf = {slope:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
