import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "startup.py"
SUPPLY = 1.2
BUDGET = 15.5e-3
EXTRACTED_TAILS = ("xlna.xcore.xbuf_tail_p", "xlna.xcore.xbuf_tail_n")
SCHEMATIC_TAILS = ("xlna.xcore.xbuf.tail_p", "xlna.xcore.xbuf.tail_n")

# settled values of a running LNA at typical
FINAL = {
    "xlna.xcore.cg_out": SUPPLY - 0.73,
    "xlna.xcore.cs_out": SUPPLY - 0.48,
    "tail_p": 0.06,
    "tail_n": 0.06,
    "xlna.vb_cg": 0.6,
    "xlna.vb_cs": 0.58,
    "xlna.vb_cas": 1.0,
    "xlna.vb_tail": 0.58,
    "xlna.vb_fol": 0.95,
}


def ramp(time, ramp_time):
    return SUPPLY * np.clip(time / ramp_time, 0.0, 1.0)


def step(time, at, final, start=0.0):
    return np.where(time >= at, final, start)


def record(time, ramp_time=0.1e-6, on=None, current_on=1e-6, tails=EXTRACTED_TAILS):
    """A start-up record in which each watched net steps to its final value at its own time."""
    on = dict(on or {})
    supply = ramp(time, ramp_time)
    vectors = {"time": time, "v(vdd)": supply}
    for name, final in FINAL.items():
        at = on.get(name, 0.5e-6)
        if name in ("xlna.xcore.cg_out", "xlna.xcore.cs_out"):
            vectors[f"v({name})"] = supply - step(time, at, SUPPLY - final)
        else:
            net = {"tail_p": tails[0], "tail_n": tails[1]}.get(name, name)
            vectors[f"v({net})"] = step(time, at, final)
    vectors["i(vsupply)"] = -step(time, current_on, 15.97e-3, 0.05 * BUDGET)
    return vectors


def write(path, vectors, points=None):
    names = list(vectors)
    count = len(vectors["time"])
    lines = ["Title: * test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or count}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for row in range(count):
        values = [vectors[name][row] for name in names]
        lines.append(f" {row}\t{values[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, *extra, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--supply", str(SUPPLY),
                             "--budget", str(BUDGET), *extra], capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return result, figures


def assert_fails(result, text):
    assert result.returncode != 0
    assert "start_us" not in result.stdout
    assert text in result.stderr


def timeline(stop=20e-6, count=20001):
    return np.linspace(0, stop, count)


def test_slowest_stage_sets_the_figure(tmp_path):
    time = timeline()
    # supply at 90% at 0.09 us; vb_cg settles at 3.09 us, everything else at 0.5 us
    path = write(tmp_path / "late.txt", record(time, on={"xlna.vb_cg": 3.09e-6}))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["start_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["settle_vb_cg_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["settle_cs_us"] == pytest.approx(0.41, abs=0.01)


@pytest.mark.parametrize("first, second", [("xlna.vb_cas", "xlna.xcore.cs_out"),
                                           ("xlna.xcore.cs_out", "xlna.vb_cas")])
def test_worst_of_two_in_either_order(tmp_path, first, second):
    time = timeline()
    path = write(tmp_path / "two.txt", record(time, on={first: 2.09e-6, second: 5.09e-6}))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["start_us"] == pytest.approx(5.0, abs=0.01)


def test_supply_current_still_counts(tmp_path):
    time = timeline()
    # every stage is up at 0.5 us, but the supply current passes half its budget only at 6.09 us
    path = write(tmp_path / "current.txt", record(time, current_on=6.09e-6))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_supply_us"] == pytest.approx(6.0, abs=0.01)
    assert figures["start_us"] == pytest.approx(6.0, abs=0.01)


def assert_not_started(result, figures, text, end_us=20.0 - 0.09):
    # a quantity that never settles starts at the end of the record, past 10 us
    assert result.returncode == 0, result.stderr
    assert text in result.stderr
    assert figures["not_started"] == 1
    assert figures["start_us"] == pytest.approx(end_us, abs=0.01)
    assert figures["start_us"] > 10


def test_dead_stage_fails_although_the_current_passes(tmp_path):
    time = timeline()
    vectors = record(time)
    # CS stage off: no drop across its load, while the total current is 10 mA
    vectors["v(xlna.xcore.cs_out)"] = vectors["v(vdd)"].copy()
    vectors["i(vsupply)"] = -step(time, 1e-6, 10e-3, 0.05 * BUDGET)
    result, figures = run(write(tmp_path / "dead.txt", vectors))
    assert_not_started(result, figures, "cs ends at")
    assert figures["settle_cs_us"] == pytest.approx(20.0 - 0.09, abs=0.01)
    assert figures["settle_supply_us"] == pytest.approx(0.91, abs=0.01)


def test_supply_current_ending_low(tmp_path):
    time = timeline()
    vectors = record(time)
    vectors["i(vsupply)"] = -step(time, 1e-6, 0.4 * BUDGET, 0.05 * BUDGET)
    result, figures = run(write(tmp_path / "low_current.txt", vectors))
    assert_not_started(result, figures, "not above half")


def test_short_record_fails(tmp_path):
    time = timeline(stop=8e-6, count=8001)
    result, _ = run(write(tmp_path / "short.txt", record(time)))
    assert_fails(result, "short of 11 us")


def test_dip_after_first_settling(tmp_path):
    time = timeline()
    vectors = record(time)
    vb_fol = vectors["v(xlna.vb_fol)"]
    vb_fol[(time > 2e-6) & (time < 4.09e-6)] = 0.8 * FINAL["xlna.vb_fol"]
    result, figures = run(write(tmp_path / "dip.txt", vectors))
    assert result.returncode == 0, result.stderr
    assert figures["settle_vb_fol_us"] == pytest.approx(4.0, abs=0.01)


def test_five_percent_band(tmp_path):
    time = timeline()
    vectors = record(time)
    # 4% off until 7 us stays inside the band, 6% off until 3 us does not
    vectors["v(xlna.vb_cs)"][(time > 0.5e-6) & (time < 7e-6)] = 0.96 * FINAL["xlna.vb_cs"]
    vectors["v(xlna.vb_tail)"][(time > 0.5e-6) & (time < 3.09e-6)] = 1.06 * FINAL["xlna.vb_tail"]
    result, figures = run(write(tmp_path / "band.txt", vectors))
    assert result.returncode == 0, result.stderr
    assert figures["settle_vb_cs_us"] == pytest.approx(0.41, abs=0.01)
    assert figures["settle_vb_tail_us"] == pytest.approx(3.0, abs=0.01)


def test_slow_ramp_already_settled(tmp_path):
    time = np.linspace(0, 120e-6, 12001)
    vectors = record(time, ramp_time=100e-6, current_on=40e-6)
    for name in ("v(xlna.xcore.cg_out)", "v(xlna.xcore.cs_out)"):
        vectors[name] = vectors["v(vdd)"] - (SUPPLY - FINAL[name[2:-1]])
    result, figures = run(write(tmp_path / "slow.txt", vectors))
    assert result.returncode == 0, result.stderr
    # the drops are there from the start; the supply reaches 90% at 90 us
    assert figures["settle_cg_us"] == 0.0
    assert figures["start_us"] == 0.0


def test_schematic_spelling(tmp_path):
    time = timeline()
    path = write(tmp_path / "schematic.txt", record(time, on={"tail_n": 2.09e-6}, tails=SCHEMATIC_TAILS))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_follower_n_us"] == pytest.approx(2.0, abs=0.01)


def test_both_spellings_fail(tmp_path):
    time = timeline(count=2001)
    vectors = record(time)
    vectors["v(xlna.xcore.xbuf.tail_p)"] = vectors["v(xlna.xcore.xbuf_tail_p)"]
    result, _ = run(write(tmp_path / "both.txt", vectors))
    assert_fails(result, "found 2")


def test_missing_net_fails(tmp_path):
    time = timeline(count=2001)
    vectors = record(time)
    del vectors["v(xlna.vb_cas)"]
    result, _ = run(write(tmp_path / "missing.txt", vectors))
    assert_fails(result, "found 0")


def test_still_moving_at_the_end(tmp_path):
    time = timeline()
    vectors = record(time)
    # still creeping 0.8% over the last 2 us, short of the tolerance but not settled
    vectors["v(xlna.vb_cg)"] = FINAL["xlna.vb_cg"] * (0.92 + 0.08 * time / time[-1])
    result, figures = run(write(tmp_path / "moving.txt", vectors))
    assert_not_started(result, figures, "still moves")


def test_supply_never_reaches_ninety_percent(tmp_path):
    time = timeline(count=2001)
    vectors = record(time)
    vectors["v(vdd)"] = 0.85 * vectors["v(vdd)"]
    result, _ = run(write(tmp_path / "low.txt", vectors))
    assert_fails(result, "not at 1.2")


def test_current_sign(tmp_path):
    time = timeline(count=2001)
    vectors = record(time)
    vectors["i(vsupply)"] = -vectors["i(vsupply)"]
    result, _ = run(write(tmp_path / "sign.txt", vectors))
    assert_fails(result, "positive into the circuit")


def test_signoff_dir(tmp_path):
    time = timeline()
    write(tmp_path / "startup.raw", record(time, on={"xlna.vb_tail": 1.09e-6}))
    result, figures = run("startup.raw", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert figures["start_us"] == pytest.approx(1.0, abs=0.01)


def test_missing_file(tmp_path):
    result, _ = run(tmp_path / "absent.raw")
    assert_fails(result, "cannot read")


def test_garbled_number(tmp_path):
    time = timeline(count=2001)
    path = write(tmp_path / "bad.txt", record(time))
    lines = path.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(" 500\t"))
    lines[index + 3] = "\t6.0e-0x"
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(path)
    assert_fails(result, "not a number")


def test_point_count_mismatch(tmp_path):
    time = timeline(count=2001)
    path = write(tmp_path / "count.txt", record(time), points=2002)
    result, _ = run(path)
    assert_fails(result, "numbers for 2002 points")
