import math
import os
import subprocess
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts")
sys.path.insert(0, SCRIPTS)

import detector_readout as readout  # noqa: E402

VDD = 1.2
DROP = 0.36
OFFSET = 0.004


def readings(gain_db, source_dbm=-30.0, temperature_c=27.0, offset=OFFSET):
    """Bus readings that the readout law gives for a known gain."""
    amplitude = readout.port_amplitude(source_dbm) * 10.0 ** (gain_db / 20.0)
    slope = 4.0 * readout.SLOPE_FACTOR * readout.thermal_voltage(temperature_c) / readout.COUPLING_RATIO
    delta = readout.BUFFER_GAIN * DROP * (amplitude / slope) ** 2
    replica_on = VDD - DROP
    replica_off = replica_on - 0.0003
    detector_off = replica_off - offset
    detector_on = replica_on - offset - delta
    return dict(vdd=VDD, replica_on=replica_on, detector_on=detector_on,
                replica_off=replica_off, detector_off=detector_off,
                source_dbm=source_dbm, temperature_c=temperature_c)


# known answers

@pytest.mark.parametrize("gain_db, source_dbm, temperature_c", [
    (12.0, -30.0, 27.0), (15.6, -30.0, 85.0), (9.0, -30.0, -20.0), (12.0, -24.0, 27.0),
])
def test_known_gain(gain_db, source_dbm, temperature_c):
    values = readings(gain_db, source_dbm, temperature_c)
    assert readout.predicted_gain_db(**values) == pytest.approx(gain_db, abs=1e-6)


def test_signal_size_at_plan_point():
    values = readings(12.0)
    delta = (values["replica_on"] - values["detector_on"]) - (values["replica_off"] - values["detector_off"])
    assert 5e-3 < delta < 30e-3


def test_double_signal_reads_3db_high():
    values = readings(12.0)
    delta = (values["replica_on"] - values["detector_on"]) - (values["replica_off"] - values["detector_off"])
    values["detector_on"] -= delta
    assert readout.predicted_gain_db(**values) == pytest.approx(12.0 + 10 * math.log10(2), abs=1e-6)


def test_tone_off_correction_is_applied():
    with_offset = readout.predicted_gain_db(**readings(12.0, offset=0.006))
    without_offset = readout.predicted_gain_db(**readings(12.0, offset=0.0))
    assert with_offset == pytest.approx(without_offset, abs=1e-6)


def test_amplitude_is_20_log():
    low = readout.predicted_gain_db(**readings(6.0))
    high = readout.predicted_gain_db(**readings(18.0))
    assert high - low == pytest.approx(12.0, abs=1e-6)


def test_temperature_scales_amplitude():
    values = readings(12.0, temperature_c=27.0)
    values["temperature_c"] = 85.0
    expected = 12.0 + 20 * math.log10((85.0 + 273.15) / (27.0 + 273.15))
    assert readout.predicted_gain_db(**values) == pytest.approx(expected, abs=1e-6)


def test_port_amplitude():
    assert readout.port_amplitude(-30.0) == pytest.approx(0.010)
    assert readout.port_amplitude(-10.0) == pytest.approx(0.100)


# Known answers typed in from the function bench of commit 3573e57,
# signoff sim signoff/lna.toml function --corner typical,slow_hot,slow_cold:
# the four atb readings, vdd_read and temp_read of run.log, the readout's
# detector_gain_db of post.log, and gain_db, the transient's own gain.
RECORDED = {
    "typical": dict(vdd=1.2, temperature_c=27.0, replica_off=0.8376854, detector_off=0.8376854,
                    replica_on=0.8376854, detector_on=0.8187411, predicted_db=13.3775, measured_db=13.3885),
    "slow_hot": dict(vdd=1.08, temperature_c=85.0, replica_off=0.6801750, detector_off=0.6801752,
                     replica_on=0.6801750, detector_on=0.6653929, predicted_db=13.4068, measured_db=12.5918),
    "slow_cold": dict(vdd=1.08, temperature_c=-20.0, replica_off=0.8090079, detector_off=0.8090078,
                      replica_on=0.8090079, detector_on=0.7869740, predicted_db=13.8157, measured_db=13.2250),
}


def recorded_gain(corner):
    run = RECORDED[corner]
    return readout.predicted_gain_db(run["vdd"], run["replica_on"], run["detector_on"],
                                     run["replica_off"], run["detector_off"], -30.0, run["temperature_c"])


@pytest.mark.parametrize("corner", sorted(RECORDED))
def test_recorded_run(corner):
    assert recorded_gain(corner) == pytest.approx(RECORDED[corner]["predicted_db"], abs=0.01)


@pytest.mark.parametrize("corner", sorted(RECORDED))
def test_recorded_run_against_its_transient_gain(corner):
    assert abs(recorded_gain(corner) - RECORDED[corner]["measured_db"]) < 0.85


@pytest.mark.parametrize("name, factor", [
    ("SLOPE_FACTOR", 2.0), ("SLOPE_FACTOR", 0.5), ("COUPLING_RATIO", 2.0),
    ("COUPLING_RATIO", 0.5), ("BUFFER_GAIN", 2.0), ("BUFFER_GAIN", 0.5),
])
def test_recorded_run_catches_a_factor_of_two(monkeypatch, name, factor):
    monkeypatch.setattr(readout, name, getattr(readout, name) * factor)
    assert abs(recorded_gain("typical") - RECORDED["typical"]["predicted_db"]) > 1.5


# rejected inputs

def test_swapped_replica_and_detector_fail():
    values = readings(12.0)
    values["replica_on"], values["detector_on"] = values["detector_on"], values["replica_on"]
    values["replica_off"], values["detector_off"] = values["detector_off"], values["replica_off"]
    with pytest.raises(readout.ReadoutError, match="not positive"):
        readout.predicted_gain_db(**values)


def test_tone_on_and_off_swapped_fail():
    values = readings(12.0)
    values["detector_on"], values["detector_off"] = values["detector_off"], values["detector_on"]
    values["replica_on"], values["replica_off"] = values["replica_off"], values["replica_on"]
    with pytest.raises(readout.ReadoutError, match="not positive"):
        readout.predicted_gain_db(**values)


@pytest.mark.parametrize("temperature_c", [-41.0, 126.0])
def test_temperature_out_of_range_fails(temperature_c):
    with pytest.raises(readout.ReadoutError, match="temperature"):
        readout.predicted_gain_db(**readings(12.0, temperature_c=temperature_c))


@pytest.mark.parametrize("name, value", [
    ("vdd", "1.2x"), ("detector_on", None), ("replica_off", "nan"), ("source_dbm", ""), ("temperature_c", "inf"),
])
def test_garbled_input_fails(name, value):
    values = readings(12.0)
    values[name] = value
    with pytest.raises(readout.ReadoutError):
        readout.predicted_gain_db(**values)


def test_no_drop_fails():
    values = readings(12.0)
    values["vdd"] = values["replica_on"]
    with pytest.raises(readout.ReadoutError):
        readout.predicted_gain_db(**values)


# command line

def run(script, args=(), directory=None):
    environment = dict(os.environ)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, script), *args],
                          capture_output=True, text=True, env=environment)


def command_line(values):
    return ["--vdd", repr(values["vdd"]), "--replica-on", repr(values["replica_on"]),
            "--detector-on", repr(values["detector_on"]), "--replica-off", repr(values["replica_off"]),
            "--detector-off", repr(values["detector_off"]), "--source-dbm", repr(values["source_dbm"]),
            "--temperature", repr(values["temperature_c"])]


def test_command_line_prints_gain():
    result = run("detector_readout.py", command_line(readings(12.0)))
    assert result.returncode == 0
    assert result.stdout.strip() == "gain_db = 12.0000"


def test_command_line_garbled_fails():
    arguments = command_line(readings(12.0))
    arguments[arguments.index("--detector-on") + 1] = "0.8.1"
    result = run("detector_readout.py", arguments)
    assert result.returncode != 0
    assert "detector_on" in result.stderr
    assert result.stdout == ""


def test_command_line_missing_fails():
    arguments = command_line(readings(12.0))[:-2]
    result = run("detector_readout.py", arguments)
    assert result.returncode != 0
    assert result.stdout == ""


# post step of the whole-circuit bench

SOURCES = ("replica", "detector", "cg_monitor", "cs_monitor", "buffer_monitor", "bias_monitor")
SOURCE_LEVELS = (0.826, 0.826, 0.566, 0.720, 0.378, 0.525)
PAIR_READS = ("replica_off", "detector_off", "replica_on", "detector_on")


def bench_log(gain_db=12.0, predicted_db=12.3, temperature_c=27.0):
    reads = readings(predicted_db, temperature_c=temperature_c)
    values = {
        "vdd_read": VDD, "temp_read": temperature_c, "source_dbm": -30.0, "gain_db": gain_db,
        "atb_replica_off": reads["replica_off"], "atb_detector_off": reads["detector_off"],
        "atb_replica_on": reads["replica_on"], "atb_detector_on": reads["detector_on"],
    }
    for source, level in zip(SOURCES, SOURCE_LEVELS):
        values["atb_%s_first" % source] = level
        values["net_%s_first" % source] = level + 0.00002
        values["valid_%s_first" % source] = VDD
    for read in PAIR_READS:
        values["valid_%s" % read] = VDD
    return values


def write_log(directory, values, extra=()):
    lines = ["* function bench", "Measurements for Transient Analysis"]
    lines += ["%s = %s" % item for item in values.items()]
    lines += list(extra)
    (directory / "run.log").write_text("\n".join(lines) + "\n")


def figures(stdout):
    pairs = (line.split("=") for line in stdout.splitlines())
    return {name.strip(): float(value) for name, value in pairs}


@pytest.mark.parametrize("predicted_db, error", [(13.1, 1.1), (10.5, 1.5)])
def test_post_error_both_signs(tmp_path, predicted_db, error):
    write_log(tmp_path, bench_log(12.0, predicted_db, temperature_c=85.0))
    result = run("function_post.py", directory=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["detector_gain_db"] == pytest.approx(predicted_db, abs=1e-3)
    assert values["detector_error_db"] == pytest.approx(error, abs=1e-3)


def test_post_bus_reads_clean(tmp_path):
    write_log(tmp_path, bench_log())
    result = run("function_post.py", directory=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bus_error_mv"] == pytest.approx(0.02, abs=1e-3)
    assert values["valid_low_reads"] == 0


@pytest.mark.parametrize("first, last", [(0.0007, 0.0003), (0.0003, 0.0007)])
def test_post_bus_error_is_the_largest_either_order(tmp_path, first, last):
    values = bench_log()
    values["atb_replica_first"] = values["net_replica_first"] + first
    values["atb_cg_monitor_first"] = values["net_cg_monitor_first"] - last
    write_log(tmp_path, values)
    result = run("function_post.py", directory=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bus_error_mv"] == pytest.approx(0.7, abs=1e-6)


def test_post_source_on_the_wrong_switch(tmp_path):
    values = bench_log()
    values["atb_cs_monitor_first"], values["atb_cg_monitor_first"] = \
        values["atb_cg_monitor_first"], values["atb_cs_monitor_first"]
    write_log(tmp_path, values)
    result = run("function_post.py", directory=tmp_path)
    assert figures(result.stdout)["bus_error_mv"] == pytest.approx(154.0, abs=0.1)


@pytest.mark.parametrize("name", ["valid_bias_monitor_first", "valid_detector_on"])
def test_post_counts_reads_with_valid_low(tmp_path, name):
    values = bench_log()
    values[name] = 0.05
    values["valid_replica_off"] = VDD / 2 + 0.01
    write_log(tmp_path, values)
    result = run("function_post.py", directory=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["valid_low_reads"] == 1


def test_post_accepts_repeated_equal_reading(tmp_path):
    values = bench_log()
    write_log(tmp_path, values, ["gain_db = %r" % values["gain_db"]])
    assert run("function_post.py", directory=tmp_path).returncode == 0


def test_post_reads_ngspice_measure_lines(tmp_path):
    values = bench_log(12.0, 12.4)
    off = values.pop("atb_replica_off")
    write_log(tmp_path, values, ["atb_replica_off     =  %.9e from=  3.0e-07 to=  5.0e-07" % off])
    result = run("function_post.py", directory=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["detector_error_db"] == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("change", ["missing", "missing net", "missing valid", "duplicated", "garbled", "nan"])
def test_post_bad_log_fails(tmp_path, change):
    values = bench_log()
    extra = []
    if change == "missing":
        del values["atb_detector_on"]
    elif change == "missing net":
        del values["net_bias_monitor_first"]
    elif change == "missing valid":
        del values["valid_detector_off"]
    elif change == "duplicated":
        extra = ["atb_replica_off = %r" % (values["atb_replica_off"] + 0.001)]
    elif change == "garbled":
        values["temp_read"] = "2x7"
    else:
        values["atb_detector_on"] = "nan"
    write_log(tmp_path, values, extra)
    result = run("function_post.py", directory=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "function_post" in result.stderr


def test_post_missing_log_fails(tmp_path):
    result = run("function_post.py", directory=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
