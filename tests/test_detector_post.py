import math
import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts")
sys.path.insert(0, SCRIPTS)

import detector_post as post  # noqa: E402
import detector_readout as readout  # noqa: E402

START = 1.906e-6
VDD = 1.2
SIGNAL = 0.020


def exponential(tau, length=250e-9, step=20e-12, final=SIGNAL, start=START):
    time = np.arange(start - 50e-9, start + length + step / 2, step)
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, final * rise


def band_time(tau):
    """Where a rising exponential enters the 0.1 dB band of its final value."""
    return tau * math.log(1 / (1 - 10 ** (-post.BAND_DB / 10)))


# settle time

@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_settle_of_a_known_exponential(tau):
    time, signal = exponential(tau)
    assert post.settle_time(time, signal, START) == pytest.approx(band_time(tau), abs=0.1e-9)


def test_settle_from_above():
    time, signal = exponential(15e-9)
    signal = np.where(time > START, 2 * SIGNAL - signal, 0.0)
    assert post.settle_time(time, signal, START) == pytest.approx(15e-9 * math.log(1 / (10 ** 0.01 - 1)), abs=0.1e-9)


def test_late_excursion_counts():
    time, signal = exponential(10e-9)
    signal[(time > START + 150e-9) & (time < START + 151e-9)] *= 1.05
    assert post.settle_time(time, signal, START) == pytest.approx(151e-9, abs=0.1e-9)


def test_settle_ignores_the_time_before_the_start():
    time, signal = exponential(10e-9)
    signal[time < START] = 5 * SIGNAL
    assert post.settle_time(time, signal, START) == pytest.approx(band_time(10e-9), abs=0.1e-9)


def test_unsettled_record_fails():
    time, signal = exponential(100e-9)
    signal = signal * (1 + 0.5 * (time > START + 235e-9))
    with pytest.raises(post.PostError, match="final window"):
        post.settle_time(time, signal, START)


def test_short_record_fails():
    time, signal = exponential(10e-9, length=30e-9)
    with pytest.raises(post.PostError, match="ends"):
        post.settle_time(time, signal, START)


def test_negative_signal_fails():
    time, signal = exponential(10e-9)
    with pytest.raises(post.PostError, match="not positive"):
        post.settle_time(time, -signal, START)


# readout constants

def settled_values(slope=1.40, coupling=0.74, gain=0.92, temperature_c=27.0, amplitude=0.0485,
                   load_drop=0.353, offset=0.009):
    thermal = readout.thermal_voltage(temperature_c)
    load_signal = load_drop * (coupling * amplitude / (4 * slope * thermal)) ** 2
    replica_load = VDD - load_drop
    replica_out = replica_load - offset
    out_drop = VDD - replica_out
    out_signal = gain * load_signal / load_drop * out_drop
    return {
        "vdd_read": VDD, "temp_read": temperature_c, "swing_mv": 1000 * amplitude, "coupling": coupling,
        "replica_load_off": replica_load, "detector_load_off": replica_load - 0.002,
        "replica_load_on": replica_load, "detector_load_on": replica_load - 0.002 - load_signal,
        "replica_out_off": replica_out, "detector_out_off": replica_out - 0.003,
        "replica_out_on": replica_out, "detector_out_on": replica_out - 0.003 - out_signal,
    }


@pytest.mark.parametrize("slope, coupling, gain, temperature_c", [
    (1.40, 0.74, 0.92, 27.0), (1.33, 0.76, 0.87, -20.0), (1.45, 0.70, 0.95, 85.0),
])
def test_constants_of_a_known_detector(slope, coupling, gain, temperature_c):
    values = settled_values(slope, coupling, gain, temperature_c)
    assert post.constants(values) == pytest.approx((slope, coupling, gain), rel=1e-9)


def test_constants_make_the_readout_exact():
    values = settled_values(temperature_c=85.0)
    slope, coupling, gain = post.constants(values)
    signal = (values["replica_out_on"] - values["detector_out_on"]) \
        - (values["replica_out_off"] - values["detector_out_off"])
    drop = VDD - values["replica_out_on"]
    amplitude = 4 * slope * readout.thermal_voltage(85.0) / coupling * math.sqrt(signal / (gain * drop))
    assert amplitude == pytest.approx(values["swing_mv"] / 1000, rel=1e-9)


def test_constants_error_of_the_fixed_values():
    assert post.constants_error_db(readout.SLOPE_FACTOR, readout.COUPLING_RATIO, readout.BUFFER_GAIN) \
        == pytest.approx(0.0, abs=1e-12)
    assert post.constants_error_db(readout.SLOPE_FACTOR, readout.COUPLING_RATIO, readout.BUFFER_GAIN / 2) \
        == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert post.constants_error_db(2 * readout.SLOPE_FACTOR, readout.COUPLING_RATIO, readout.BUFFER_GAIN) \
        == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("name", ["replica_load_on", "replica_out_on"])
def test_no_drop_fails(name):
    values = settled_values()
    values[name] = VDD + 0.01
    with pytest.raises(post.PostError, match="drop"):
        post.constants(values)


def test_swapped_halves_fail():
    values = settled_values()
    values["replica_load_on"], values["detector_load_on"] = values["detector_load_on"], values["replica_load_on"]
    with pytest.raises(post.PostError, match="signal"):
        post.constants(values)


# the bench's post step

def bus_reads(temperature_c=27.0, gain_db=13.7, tone_ns=100):
    amplitude = readout.port_amplitude(-30.0) * 10 ** (gain_db / 20)
    slope = 4 * readout.SLOPE_FACTOR * readout.thermal_voltage(temperature_c) / readout.COUPLING_RATIO
    replica_on = 0.842
    signal = readout.BUFFER_GAIN * (VDD - replica_on) * (amplitude / slope) ** 2
    return {
        "tone_ns": tone_ns, "tone_start": START, "vdd_read": VDD, "temp_read": temperature_c,
        "source_dbm": -30.0, "gain_db": gain_db,
        "atb_replica_off": replica_on, "atb_detector_off": replica_on - 0.001,
        "atb_replica_on": replica_on, "atb_detector_on": replica_on - 0.001 - signal,
    }


def write_run(directory, values, tone=None):
    lines = ["Measurements for Transient Analysis"] + ["%s = %r" % item for item in values.items()]
    (directory / "run.log").write_text("\n".join(lines) + "\n")
    if tone is not None:
        np.savetxt(directory / "detector_tone.txt", tone, fmt="%.10e")


def tone_record(values, tau=15e-9):
    time, rise = exponential(tau)
    signal = values["atb_replica_off"] - values["atb_detector_off"] + rise
    atb = values["atb_replica_on"] - signal
    replica = np.full(len(time), values["replica_out_off"])
    return np.column_stack([time, atb, time, replica])


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "detector_post.py")],
                            capture_output=True, text=True, env=environment)
    printed = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        printed[name.strip()] = float(value)
    return result, printed


def test_post_short_run_prints_the_error(tmp_path):
    write_run(tmp_path, bus_reads(gain_db=13.7) | {"gain_db": 13.2})
    result, printed = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed == pytest.approx({"detector_gain_db": 13.7, "detector_error_db": 0.5}, abs=1e-4)


def test_post_settled_run_prints_everything(tmp_path):
    values = bus_reads(tone_ns=250) | settled_values()
    write_run(tmp_path, values, tone_record(values))
    result, printed = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["settle_ns"] == pytest.approx(band_time(15e-9) * 1e9, abs=0.1)
    assert printed["replica_shift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert printed["slope_factor"] == pytest.approx(1.40, abs=1e-4)
    assert printed["coupling_ratio"] == pytest.approx(0.74, abs=1e-4)
    assert printed["buffer_gain"] == pytest.approx(0.92, abs=1e-4)
    assert printed["constants_error_db"] == pytest.approx(
        abs(20 * math.log10(readout.SLOPE_FACTOR / (readout.COUPLING_RATIO * math.sqrt(readout.BUFFER_GAIN))
                            / (1.40 / (0.74 * math.sqrt(0.92))))), abs=1e-4)


def test_post_replica_shift_after_the_window_opens(tmp_path):
    values = bus_reads(tone_ns=250) | settled_values()
    tone = tone_record(values)
    tone[(tone[:, 0] > START + 50e-9) & (tone[:, 0] < START + 60e-9), 3] += 0.002
    tone[(tone[:, 0] > START + 120e-9) & (tone[:, 0] < START + 121e-9), 3] -= 0.0003
    write_run(tmp_path, values, tone)
    result, printed = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["replica_shift_mv"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("change", ["no record", "three columns", "garbled record", "missing coupling"])
def test_post_settled_run_with_bad_input_fails(tmp_path, change):
    values = bus_reads(tone_ns=250) | settled_values()
    tone = tone_record(values)
    if change == "no record":
        tone = None
    elif change == "three columns":
        tone = tone[:, :3]
    elif change == "missing coupling":
        del values["coupling"]
    write_run(tmp_path, values, tone)
    if change == "garbled record":
        path = tmp_path / "detector_tone.txt"
        path.write_text(path.read_text().replace("e-06", "e-0x", 1))
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "detector_post" in result.stderr


def test_post_missing_reading_fails(tmp_path):
    values = bus_reads()
    del values["tone_start"]
    write_run(tmp_path, values)
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
