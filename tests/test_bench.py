# Bench record and figure tests

import numpy as np
import pytest

from herlume import bench


def write_record(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def code_rows(code, vdd=1.2):
    return [vdd * (code >> bit & 1) for bit in range(4)]


CODE_NAMES = ["time", "v(out)"] + [f"v(xdut.code{bit})" for bit in range(4)]


# records

def test_missing_record_fails(tmp_path):
    with pytest.raises(bench.RecordError, match="no such record"):
        bench.read_record(tmp_path / "none.txt")


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("time v(out)\n")
    with pytest.raises(bench.RecordError, match="empty"):
        bench.read_record(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(out)\n0 0.35\n1e-9 banana\n")
    with pytest.raises(bench.RecordError, match="unreadable"):
        bench.read_record(path)


def test_repeated_time_keeps_the_later_sample(tmp_path):
    path = tmp_path / "rec.txt"
    write_record(path, ["time", "v(out)"], [[0, 0.1], [1e-9, 0.2], [1e-9, 0.3], [2e-9, 0.4]])
    record = bench.read_record(path)
    assert list(record["time"]) == [0, 1e-9, 2e-9]
    assert list(record["v(out)"]) == [0.1, 0.3, 0.4]


def test_missing_vector_is_named(tmp_path):
    path = tmp_path / "rec.txt"
    write_record(path, ["time", "v(out)"], [[0, 0.1], [1e-9, 0.2]])
    with pytest.raises(bench.RecordError, match="v\\(in\\)"):
        bench.vector(bench.read_record(path), "v(in)")


# code read-back

@pytest.mark.parametrize("code", [3, 12, 0, 15])
def test_code_is_read_from_the_array_lines(code):
    record = {"time": np.array([0.0, 1e-6])}
    for bit, level in enumerate(code_rows(code)):
        record[f"v(xdut.code{bit})"] = np.array([level, level])
    assert bench.code_at(record, 0.5e-6, 1.2) == code


def test_code_at_mid_rail_fails():
    record = {"time": np.array([0.0, 1e-6])}
    for bit in range(4):
        record[f"v(xdut.code{bit})"] = np.array([0.6, 0.6])
    with pytest.raises(bench.RecordError, match="neither low nor high"):
        bench.code_at(record, 0.5e-6, 1.2)


# channel figures on a synthetic record with a known answer

def synthetic_channel(path, gain_mv_fc, baseline=0.35):
    time = np.linspace(0, 6.6e-6, 6601)
    out = np.full_like(time, baseline)
    after = time >= 6.0e-6
    step = gain_mv_fc * 20 / 1000
    out[after] += step * np.exp(-(time[after] - 6.0e-6) / 1.25e-6) * (1 - np.exp(-(time[after] - 6.0e-6) / 2e-9))
    rows = []
    for t, v in zip(time, out):
        code = 3 if t < 1.9e-6 else 8
        rows.append([t, v] + code_rows(code))
    write_record(path, CODE_NAMES, rows)


def test_channel_figures(tmp_path, monkeypatch, capsys):
    synthetic_channel(tmp_path / "channel.txt", 8.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main(["channel"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(float(lines["code_loaded"])) == 3
    assert float(lines["baseline_v"]) == pytest.approx(0.35, abs=1e-6)
    assert float(lines["gain_mv_fc"]) == pytest.approx(8.0 * 0.98, rel=0.02)


def test_channel_gain_scales_with_the_step(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    gains = []
    for gain in (4.0, 8.0):
        synthetic_channel(tmp_path / "channel.txt", gain)
        assert bench.main(["channel"]) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        gains.append(float(lines["gain_mv_fc"]))
    assert gains[1] / gains[0] == pytest.approx(2.0, rel=1e-3)


def test_channel_without_supply_fails(tmp_path, monkeypatch, capsys):
    synthetic_channel(tmp_path / "channel.txt", 8.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bench.main(["channel"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_unknown_bench_fails(capsys):
    assert bench.main(["nothing"]) == 2


# leakage figures: a step that overshoots by a known amount

def test_leak_figures(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 5.2e-3, 52001)
    out = np.full_like(time, 0.35)
    after = time > 100e-6
    span = time[after] - 100e-6
    # rises 0.4 V, then settles with a 10% undershoot
    out[after] = 0.35 + 0.4 * np.exp(-span / 0.3e-3) * np.cos(2 * np.pi * span / 2e-3) \
        * (span < 1.0e-3) - 0.04 * np.sin(np.pi * (span - 1.0e-3) / 1.0e-3) * ((span >= 1.0e-3) & (span < 2.0e-3))
    write_record(tmp_path / "leak.txt", ["time", "v(out)", "v(in)"], [[t, v, 0.45] for t, v in zip(time, out)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["leak"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["baseline_shift_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(lines["overshoot_pct"]) == pytest.approx(10.0, rel=0.02)
    assert 1.0 < float(lines["recovery_ms"]) < 2.0


@pytest.mark.parametrize("name", ["leak", "fall"])
def test_step_record_too_short_fails(tmp_path, monkeypatch, capsys, name):
    time = np.linspace(0, 2e-3, 201)
    write_record(tmp_path / f"{name}.txt", ["time", "v(out)", "v(in)"], [[t, 0.35, 0.45] for t in time])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([name]) == 1
    assert "before the window closes" in capsys.readouterr().err


# rise: the worse of two codes, in both orders

def rise_record(path, first_ns, second_ns):
    time = np.linspace(0, 16.3e-6, 163001)
    out = np.full_like(time, 0.35)
    for pulse, rise_ns in ((4e-6, first_ns), (16e-6, second_ns)):
        after = time >= pulse
        tau = rise_ns * 1e-9 / np.log(9)
        out[after] += 0.16 * (1 - np.exp(-(time[after] - pulse) / tau)) * np.exp(-(time[after] - pulse) / 1e-6)
        out[time >= pulse + 2e-6] = 0.35
    rows = []
    for t, v in zip(time, out):
        code = 0 if t < 10e-6 else 15
        rows.append([t, v] + code_rows(code))
    write_record(path, CODE_NAMES, rows)


@pytest.mark.parametrize("first, second", [(4.0, 5.5), (5.5, 4.0)])
def test_rise_reports_the_slower_code(tmp_path, monkeypatch, capsys, first, second):
    rise_record(tmp_path / "rise.txt", first, second)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main(["rise"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["rise_ns"]) == pytest.approx(max(first, second), rel=0.08)
    assert float(lines["rise_code0_ns"]) == pytest.approx(first, rel=0.08)


def test_rise_with_the_wrong_code_loaded_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 16.3e-6, 1631)
    rows = [[t, 0.35] + code_rows(8) for t in time]
    write_record(tmp_path / "rise.txt", CODE_NAMES, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main(["rise"]) == 1
    assert "array shows 8" in capsys.readouterr().err


# inl: a known bow in the peaks

def test_inl_of_a_bowed_channel(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 52.5e-6, 105001)
    out = np.full_like(time, 0.35)
    for index, charge in enumerate(bench.INL_CHARGES):
        pulse = 4e-6 + index * 8e-6
        peak = 0.008 * charge * (1 - 0.002 * charge)
        window = (time >= pulse) & (time < pulse + 1e-6)
        out[window] += peak * np.exp(-(time[window] - pulse) / 2e-6)
    rows = [[t, v] + code_rows(0) for t, v in zip(time, out)]
    write_record(tmp_path / "inl.txt", CODE_NAMES, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main(["inl"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    charges = np.array(bench.INL_CHARGES, dtype=float)
    peaks = 0.008 * charges * (1 - 0.002 * charges)
    slope, offset = np.polyfit(charges, peaks, 1)
    expected = np.max(np.abs(peaks - (slope * charges + offset))) / (slope * 30 + offset) * 100
    assert float(lines["inl_pct"]) == pytest.approx(expected, rel=0.02)


# reset: a known residue 8 us after each pulse

def test_reset_return_figures(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 50.5e-6, 101001)
    out = np.full_like(time, 0.35)
    for pulse, step, tau in ((30e-6, 0.016, 1.25e-6), (42e-6, 0.24, 2.5e-6)):
        after = time > pulse
        out[after] += step * np.exp(-(time[after] - pulse) / tau)
    write_record(tmp_path / "reset.txt", ["time", "v(out)"], [[t, v] for t, v in zip(time, out)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["reset"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["return_2fc_pct"]) == pytest.approx(100 * np.exp(-8 / 1.25), rel=0.05)
    assert float(lines["return_30fc_pct"]) == pytest.approx(100 * np.exp(-8 / 2.5), rel=0.05)


def test_reset_without_a_step_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 50.5e-6, 1011)
    write_record(tmp_path / "reset.txt", ["time", "v(out)"], [[t, 0.35 - 1e-3 * t / 50e-6] for t in time])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["reset"]) == 1


# burst and start-up: offsets with a known size and sign

@pytest.mark.parametrize("shift", [0.012, -0.012])
def test_burst_shift_is_a_magnitude(tmp_path, monkeypatch, capsys, shift):
    time = np.linspace(0, 60e-6, 6001)
    out = np.where(time < 40e-6, 0.35, 0.35 + shift)
    write_record(tmp_path / "burst.txt", ["time", "v(out)", "v(xdut.xanalog.vref)"],
                 [[t, v, 0.352] for t, v in zip(time, out)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["burst"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(12.0, rel=1e-6)


def test_burst_without_the_baseline_held_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 60e-6, 6001)
    write_record(tmp_path / "burst.txt", ["time", "v(out)", "v(xdut.xanalog.vref)"],
                 [[t, 1.05, 0.35] for t in time])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["burst"]) == 1
    assert "does not hold 1 uA" in capsys.readouterr().err


def test_startup_ends_against_vref(tmp_path, monkeypatch, capsys):
    time = np.linspace(1e-8, 6e-3, 6001)
    out = 0.36 + 0.3 * np.exp(-time / 0.4e-3)
    vref = np.full_like(time, 0.357)
    names = ["time", "v(out)", "v(in)", "v(xdut.code3)", "v(xdut.xanalog.vref)"]
    write_record(tmp_path / "startup.txt", names, [[t, v, 0.45, 1.2, r] for t, v, r in zip(time, out, vref)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["startup"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["final_error_mv"]) == pytest.approx(3.0, abs=0.01)
    assert float(lines["settle_ms"]) == pytest.approx(0.4 * np.log(0.3 / 5e-3), rel=0.01)


# falling leakage step, pulse on leakage and trim steps

def test_fall_recovery(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 5.2e-3, 52001)
    span = np.clip(time - 100e-6, 0.0, None)
    out = 0.35 - 0.3 * np.exp(-span / 0.5e-3) * (time > 100e-6)
    write_record(tmp_path / "fall.txt", ["time", "v(out)", "v(in)"], [[t, v, 0.45] for t, v in zip(time, out)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["fall"]) == 0
    recovery = float(capsys.readouterr().out.split(" = ")[1])
    assert recovery == pytest.approx(0.5 * np.log(0.3 / 20e-3), rel=0.01)


PULSE_NAMES = ["time", "v(out0)", "v(out1)", "v(xquiet.vref)", "v(xleaky.vref)"]


def test_pulse_figures(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 510e-6, 51001)
    local = np.clip(time - 10e-6, 0.0, None)
    shape = 0.24 * (1 - np.exp(-local / 2e-9)) * np.exp(-local / 1.25e-6)
    dip = 0.003 * np.exp(-((time - 100e-6) / 30e-6) ** 2)
    quiet = 0.35 + shape
    leaky = 0.36 + 0.99 * shape - dip
    write_record(tmp_path / "pulse.txt", PULSE_NAMES,
                 [[t, a, b, 0.352, 0.352] for t, a, b in zip(time, quiet, leaky)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["pulse"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["height_mv"]) == pytest.approx(np.max(shape) * 1e3, rel=1e-3)
    assert float(lines["shape_pct"]) == pytest.approx(1.0, abs=0.05)
    assert float(lines["undershoot_quiet_mv"]) == pytest.approx(0.0, abs=1e-9)
    assert float(lines["undershoot_leaky_mv"]) == pytest.approx(3.0, rel=0.01)


def test_pulse_on_a_dead_channel_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 510e-6, 5101)
    write_record(tmp_path / "pulse.txt", PULSE_NAMES, [[t, 0.35, 0.001, 0.352, 0.352] for t in time])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["pulse"]) == 1
    assert "leaky channel sits -351.0 mV from vref" in capsys.readouterr().err


def write_impedances(path, impedances, frequency=1e6):
    with open(path, "w") as handle:
        for impedance in impedances:
            handle.write(" frequency         zreal          zimag\n")
            handle.write(f" {frequency:.10e}  {impedance.real:.10e}  {impedance.imag:.10e}\n")


def closed_loop(capacitance_ff, resistance=10e6, frequency=1e6):
    admittance = 1.0 / resistance + 2j * np.pi * frequency * np.asarray(capacitance_ff) * 1e-15
    return 1.0 / admittance


def test_steps_report_the_largest(tmp_path, monkeypatch, capsys):
    capacitance = 110.0 + 2.0 * np.arange(16)
    capacitance[5:] += 1.0
    write_impedances(tmp_path / "steps.txt", closed_loop(capacitance))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["steps"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["largest_step_pct"]) == pytest.approx(3.0 / 118.0 * 100, rel=1e-4)
    assert float(lines["step_4_5_pct"]) == pytest.approx(3.0 / 118.0 * 100, rel=1e-4)
    assert float(lines["step_0_1_pct"]) == pytest.approx(2.0 / 110.0 * 100, rel=1e-4)


def test_steps_are_not_diluted_by_rf(tmp_path, monkeypatch, capsys):
    # With 10 MOhm the magnitude at 1 MHz reads at most 1.97 % for these 2 % steps
    capacitance = 100.0 * 1.02 ** np.arange(16)
    impedances = closed_loop(capacitance)
    magnitude_steps = (np.abs(impedances[:-1]) / np.abs(impedances[1:]) - 1) * 100
    assert np.max(magnitude_steps) < 1.98
    write_impedances(tmp_path / "steps.txt", impedances)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["steps"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["largest_step_pct"]) == pytest.approx(2.0, rel=1e-4)


def test_steps_with_a_code_missing_fail(tmp_path, monkeypatch, capsys):
    write_impedances(tmp_path / "steps.txt", closed_loop(110.0 + 2.0 * np.arange(15)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["steps"]) == 1
    assert "15 impedances, expected 16" in capsys.readouterr().err


def test_steps_of_a_resistive_feedback_fail(tmp_path, monkeypatch, capsys):
    impedances = closed_loop(110.0 + 2.0 * np.arange(16))
    impedances[3] = np.conj(impedances[3])
    write_impedances(tmp_path / "steps.txt", impedances)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["steps"]) == 1
    assert "entry 3 is not capacitive" in capsys.readouterr().err


def test_steps_with_a_garbled_line_fail(tmp_path, monkeypatch, capsys):
    (tmp_path / "steps.txt").write_text(" frequency zreal zimag\n 1e6 2e5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["steps"]) == 1
    assert "expected frequency, real and imaginary part" in capsys.readouterr().err
