import numpy as np
import pytest

from saar_sense import figures
from saar_sense.measure import MeasureError, NotSettled
from saar_sense.waveform import WaveformError, read_wrdata

TIME = np.linspace(0, 74e-6, 74 * 200 + 1)

# chop deck: quiet to 26 us, square wave at the edge to 40 us, a quarter period later to 54 us
CHOP_TIME = np.linspace(0, 54e-6, 54 * 200 + 1)


def chop_data(quiet, edge, quarter, ripple=0.0, end=54e-6):
    time = CHOP_TIME[CHOP_TIME <= end]
    error = np.where(time < 26.1e-6, quiet, np.where(time < 40.1e-6, quiet + edge, quiet + quarter))
    # the start and each square wave upset the output until the last 4 us of their runs
    upset = (time < 22e-6) | ((time > 26.1e-6) & (time < 36e-6)) | ((time > 40.1e-6) & (time < 50e-6))
    error = error + 50e-6 * upset
    out = 0.9 + 20 * error + ripple / 2 * np.sign(np.sin(2 * np.pi * time / 500e-9))
    return {"time": time, "v(out)": out, "v(vref)": np.full_like(time, 0.9)}


@pytest.mark.parametrize("quiet, edge, quarter, offset", [
    (10e-6, -30e-6, 5e-6, 40e-6),
    (10e-6, 5e-6, -30e-6, 40e-6),
    (-10e-6, 5e-6, -30e-6, -40e-6),
    (-10e-6, -30e-6, 5e-6, -40e-6),
])
def test_chop_adds_the_larger_shift_towards_the_quiet_offset(quiet, edge, quarter, offset):
    result = figures.chop(chop_data(quiet, edge, quarter))

    assert result["offset_uv"] == pytest.approx(offset * 1e6, abs=1e-3)
    assert result["offset_quiet_uv"] == pytest.approx(quiet * 1e6, abs=1e-3)
    assert result["shift_edge_uv"] == pytest.approx(edge * 1e6, abs=1e-3)
    assert result["shift_quarter_uv"] == pytest.approx(quarter * 1e6, abs=1e-3)


def test_chop_ripple_is_peak_to_peak_in_millivolts():
    result = figures.chop(chop_data(0.0, 0.0, 0.0, ripple=0.4e-3))

    assert result["ripple_mvpp"] == pytest.approx(0.4, rel=1e-6)


def test_chop_refuses_an_unsettled_window():
    data = chop_data(0.0, 0.0, 0.0)
    data["v(out)"] = data["v(out)"] + 20 * 5e-6 * (CHOP_TIME > 22e-6) * (CHOP_TIME < 24e-6)

    with pytest.raises(NotSettled):
        figures.chop(data)


def test_chop_refuses_a_run_that_ends_before_its_last_window():
    with pytest.raises(MeasureError):
        figures.chop(chop_data(0.0, 0.0, 0.0, end=53e-6))


def test_chop_needs_its_columns():
    data = chop_data(0.0, 0.0, 0.0)
    del data["v(vref)"]

    with pytest.raises(WaveformError):
        figures.chop(data)


def forced_data(offset, split, step=0.0, end=24e-6):
    time = TIME[TIME <= end]
    error = offset + step * (time < 21e-6)
    ripple = np.sin(2 * np.pi * time / 500e-9)
    return {"time": time, "v(out)": 0.9 + 20 * error + 1e-4 * ripple, "v(vref)": np.full_like(time, 0.9),
            "v(xdut.xop.int_outp)": 0.5 + split / 2 + 0.01 * ripple, "v(xdut.xop.int_outn)": 0.5 - split / 2 - 0.01 * ripple}


def test_forced_offset_reads_the_offset_and_the_integrator_split():
    result = figures.forced_offset(forced_data(9.5e-6, 0.26))

    assert result["offset_uv"] == pytest.approx(9.5, abs=1e-3)
    assert result["integrator_split_v"] == pytest.approx(0.26, rel=1e-6)


def test_forced_offset_refuses_an_unsettled_window():
    with pytest.raises(NotSettled):
        figures.forced_offset(forced_data(9.5e-6, 0.26, step=5e-6))


def test_forced_offset_refuses_a_run_that_ends_inside_its_windows():
    with pytest.raises(MeasureError):
        figures.forced_offset(forced_data(9.5e-6, 0.26, end=23.5e-6))


def main_output(bench, data, folder, monkeypatch, capsys):
    # what the post command prints for the waveform data, written as the deck writes it
    columns = list(data)
    np.savetxt(folder / f"{bench}.dat", np.column_stack([data[name] for name in columns]),
               header=" ".join(columns), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    figures.main([bench])
    return capsys.readouterr().out


def transfer_data(gain, tau=1.5e-6, shift=0.0):
    # each level an exponential step from the last, with a chopping square of 0.2 mV
    time = np.round(np.arange(0, figures.LEVELS["high"][1] + 5e-9, 10e-9), 12)
    out = np.full_like(time, 0.9)
    differential = np.zeros_like(time)
    for (step, end, level), (_, _, before) in zip(list(figures.LEVELS.values())[1:], list(figures.LEVELS.values())):
        inside = time >= step
        out[inside] = 0.9 + gain * level + gain * (before - level) * np.exp(-(time[inside] - step) / tau)
        differential[time >= step + shift] = level
    out += 1e-4 * np.where(np.round(time / 10e-9).astype(int) % 50 < 25, 1.0, -1.0)
    return {"time": time, "v(out)": out, "v(sense_p)": differential, "v(sense_n)": np.zeros_like(time)}


@pytest.mark.parametrize("gain", [19.9, 20.3])
def test_transfer_reads_the_gain_of_settled_levels(gain):
    result = figures.transfer(transfer_data(gain))

    assert result["gain"] == pytest.approx(gain, abs=1e-5)
    assert result["out_zero_v"] == pytest.approx(0.9, abs=1e-9)
    assert result["out_low_v"] == pytest.approx(0.9 - gain * 25e-3, abs=1e-6)
    assert result["out_high_v"] == pytest.approx(0.9 + gain * 25e-3, abs=1e-6)
    assert [result[f"{name}_settled_us"] for name in ("zero", "low", "high")] == pytest.approx([20.0] * 3)


def test_transfer_reads_each_level_where_it_settles():
    # windows after the 0.5 V step agree from 31.5 us, after the 1 V step from 34 us
    result = figures.transfer(transfer_data(20.0, tau=3.5e-6))

    assert result["low_settled_us"] == pytest.approx(31.5)
    assert result["high_settled_us"] == pytest.approx(34.0)
    assert result["gain"] == pytest.approx(20.0, abs=1e-4)


def test_transfer_refuses_levels_off_the_timeline():
    with pytest.raises(MeasureError, match="at the input"):
        figures.transfer(transfer_data(20.0, shift=35e-6))



def settling_data(rise_tau, fall_tau, tail=0.0):
    # steps as in the settling bench, each an exponential with a share tail of its size along 6 us
    up, down, end = figures.STEPS
    time = np.round(np.arange(0, end + 5e-9, 10e-9), 12)
    out = np.full_like(time, 0.4)
    for step, stop, tau, before, after in ((up, down, rise_tau, 0.4, 1.4), (down, end, fall_tau, 1.4, 0.4)):
        inside = time >= step
        elapsed = time[inside] - step
        out[inside] = after + (before - after) * ((1 - tail) * np.exp(-elapsed / tau) + tail * np.exp(-elapsed / 6e-6))
    out += 5e-5 * np.where(np.round(time / 10e-9).astype(int) % 50 < 25, 1.0, -1.0)
    return {"time": time, "v(out)": out}


def test_settling_reports_the_slower_step():
    result = figures.settling(settling_data(1e-6, 2e-6))

    # the 50 uV chopping square narrows the 1 mV band to 0.95 mV in its high halves, so
    # the last moment outside the band is the end of a half period, up to 0.25 us early
    for name, tau in (("rise_us", 1.0), ("fall_us", 2.0)):
        assert tau * np.log(1 / 0.95e-3) - 0.25 <= result[name] <= tau * np.log(1 / 0.95e-3) + 1e-3
    assert result["settle_us"] == result["fall_us"]
    assert result["out_high_v"] == pytest.approx(1.4, abs=1e-9)
    assert result["out_low_v"] == pytest.approx(0.4, abs=1e-9)


def test_settling_reads_a_slow_tail_late():
    # 10 % of each step along 6 us takes about 27 us where the fast part alone takes 3.4 us
    result = figures.settling(settling_data(0.5e-6, 0.5e-6, tail=0.1))

    assert 27.0 < result["settle_us"] < 28.0


@pytest.mark.parametrize("bench, make, figure", [
    ("transfer", lambda: transfer_data(20.0, tau=8e-6), "gain"),
    ("settling", lambda: settling_data(1e-6, 30e-6), "settle_us"),
])
def test_a_run_that_never_settles_prints_no_figure(bench, make, figure, tmp_path, monkeypatch, capsys):
    data = make()
    with pytest.raises(NotSettled):
        figures.BENCHES[bench](data)

    printed = main_output(bench, data, tmp_path, monkeypatch, capsys)
    assert "not settled" in printed
    assert figure not in printed


def test_settling_refuses_a_run_cut_short():
    data = settling_data(1e-6, 1e-6)
    keep = data["time"] <= 120e-6

    with pytest.raises(MeasureError):
        figures.settling({name: values[keep] for name, values in data.items()})


def test_settling_refuses_a_garbled_file(tmp_path):
    (tmp_path / "settling.dat").write_text("time v(out)\n0 0.4\n1e-9 nan\n2e-9\n")

    with pytest.raises((WaveformError, MeasureError)):
        figures.settling(read_wrdata(tmp_path / "settling.dat"))

def test_supply_current_is_positive_from_the_source():
    data = {"time": TIME, "i(vsup)": np.full_like(TIME, -165e-6)}

    assert figures.supply(data)["idd_ua"] == pytest.approx(165.0)


def range_file(path, fine=True):
    # coarse points 5 mV apart, then points 5 uV apart at each clip, in the order the range bench writes them
    current = np.arange(-6, 5.01, 0.5)
    if fine:
        current = np.concatenate((current, -4.5 + (np.arange(-20, 20) + 0.5) * 5e-4,
                                  3.55 + (np.arange(-20, 20) + 0.5) * 5e-4))
    sense_p = current * 0.01
    out = np.clip(0.9 + 20 * sense_p, 0.0, 1.61)
    rows = "".join(f"{i:.10e} {o:.10e} {p:.10e} 0\n" for i, o, p in zip(current, out, sense_p))
    path.write_text("isense out sense_p sense_n\n" + rows)
    return path


def test_range_reads_the_output_at_both_clips(tmp_path):
    result = figures.range_(read_wrdata(range_file(tmp_path / "range.dat")))

    assert result["low_v"] == pytest.approx(0.0, abs=1e-6)
    assert result["high_v"] == pytest.approx(1.61, abs=1e-6)


def test_range_refuses_ends_between_coarse_points(tmp_path):
    with pytest.raises(MeasureError):
        figures.range_(read_wrdata(range_file(tmp_path / "range.dat", fine=False)))


def test_range_needs_its_columns(tmp_path):
    data = read_wrdata(range_file(tmp_path / "range.dat"))
    del data["sense_n"]

    with pytest.raises(WaveformError):
        figures.range_(data)


def startup_data(tau, stop=100e-6, delay=0.0):
    # output at 0 until the end of the ramp and delay, then an exponential rise to 0.9 V
    time = np.round(np.arange(0, stop + 5e-9, 10e-9), 12)
    rising = np.clip(time - figures.RAMP_END - delay, 0, None)
    out = np.where(time > figures.RAMP_END + delay, 0.9 * (1 - np.exp(-rising / tau)), 0.0)
    return {"time": time, "v(out)": out}


@pytest.mark.parametrize("tau", [2e-6, 5e-6])
def test_startup_reads_a_known_exponential(tau):
    result = figures.startup(startup_data(tau))

    assert result["settle_us"] == pytest.approx(tau * np.log(900) * 1e6, abs=0.02)
    assert result["final_v"] == pytest.approx(0.9, abs=1e-6)


def test_startup_refuses_an_output_still_rising():
    with pytest.raises(NotSettled):
        figures.startup(startup_data(30e-6))


def test_startup_refuses_a_late_start():
    # the output settles inside the last window, too late to read against a settled final level
    with pytest.raises(NotSettled):
        figures.startup(startup_data(1e-6, delay=75e-6))
