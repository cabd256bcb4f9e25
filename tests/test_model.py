"""Tests of the model bench's measurements on records with known answers."""

import math

import numpy as np
import pytest

from measure import MeasureError, characterise, link, model, prbs, raw

NS = 1e-9
SUPPLY = 1.8
THRESHOLDS = (0.04, -0.04)
LOW, HIGH = -0.7, 0.6

KNOWN = {"amplitude": 0.7, "decay": 2.2 * NS, "mismatch": 0.02, "transmitter_delay": 0.25 * NS,
         "transmitter_swing": 0.3 * NS, "latch_rise": 1.7 * NS, "latch_fall": 1.2 * NS, "output_rise": 0.8 * NS,
         "output_fall": 0.5 * NS, "output_swing": 0.5 * NS}


def ramp(time, start, duration, before, after):
    """A linear step from before to after over duration from start."""
    return before + (after - before) * np.clip((time - start) / duration, 0, 1)


def block_record(known=KNOWN, edges=(240, 280, 320, 360, 400, 440), inverted=False, flips=True, decays=True):
    """A block run whose edges alternate from falling, with every figure of the characterisation set by hand."""
    time = np.arange(0, 500 * NS, 0.01 * NS)
    record = {"time": time, "vdd": np.full_like(time, SUPPLY), "dout_level": SUPPLY / 2}
    din, tx, vin = np.full_like(time, SUPPLY), np.full_like(time, SUPPLY), np.zeros_like(time)
    starts_high = not inverted
    latch, dout = np.full_like(time, HIGH if starts_high else LOW), np.full_like(time, SUPPLY if starts_high else 0.0)
    found = []
    for index, start in enumerate(edges):
        when, sense = start * NS, -1 if index % 2 == 0 else 1
        before, after = (SUPPLY, 0.0) if sense < 0 else (0.0, SUPPLY)
        din = np.where(time >= when - 0.05 * NS, ramp(time, when - 0.05 * NS, 0.1 * NS, before, after), din)
        found.append((when, sense))

        # Transmitter, then the pulse from the middle of its edge
        crossed = when + known["transmitter_delay"]
        swing = known["transmitter_swing"]
        tx = np.where(time >= crossed - swing / 2, ramp(time, crossed - swing / 2, swing, -sense * SUPPLY,
                                                           sense * SUPPLY), tx)
        polarity = -sense if inverted else sense
        shape = np.exp(-(time - crossed) / known["decay"]) if decays else np.ones_like(time)
        vin = np.where(time >= crossed, polarity * known["amplitude"] * shape, vin)

        # Latch and Dout
        if flips:
            middle = crossed + (known["latch_rise"] if polarity > 0 else known["latch_fall"])
            old, new = (LOW, HIGH) if polarity > 0 else (HIGH, LOW)
            start_latch = middle - 1 * NS * -old / (new - old)
            latch = np.where(time >= start_latch, ramp(time, start_latch, 1 * NS, old, new), latch)
            answered = middle + (known["output_rise"] if polarity > 0 else known["output_fall"])
            out_swing = known["output_swing"]
            level = (0.0, SUPPLY) if polarity > 0 else (SUPPLY, 0.0)
            dout = np.where(time >= answered - out_swing / 2,
                            ramp(time, answered - out_swing / 2, out_swing, *level), dout)
    record |= {"din": din, "tx": tx, "vin": vin, "latch": latch, "dout": dout,
               "in_p": 0.9 + vin * (1 + known["mismatch"] / 2) / 2, "in_n": 0.9 - vin * (1 - known["mismatch"] / 2) / 2}
    return record, found


def test_characterisation_reads_the_known_pulse_and_delays():
    record, edges = block_record()
    found, _ = characterise.summarise(record, edges, THRESHOLDS)
    assert found["pulse_amplitude"] == pytest.approx(0.7, rel=0.01)
    assert found["input_time_constant"] == pytest.approx(2.2 * NS, rel=0.02)
    assert found["coupling_mismatch"] == pytest.approx(0.02, abs=0.002)
    assert found["transmitter_delay"] == pytest.approx(0.25 * NS, abs=0.02 * NS)
    assert found["transmitter_edge"] == pytest.approx(0.8 * 0.3 * NS, abs=0.02 * NS)
    assert found["latch_time_constant_rise"] == pytest.approx(1.7 * NS / math.log(2), rel=0.02)
    assert found["latch_time_constant_fall"] == pytest.approx(1.2 * NS / math.log(2), rel=0.02)
    assert found["output_delay_rise"] == pytest.approx(0.8 * NS, abs=0.02 * NS)
    assert found["output_delay_fall"] == pytest.approx(0.5 * NS, abs=0.02 * NS)
    assert found["output_edge"] == pytest.approx(0.8 * 0.5 * NS, abs=0.02 * NS)
    assert found["output_high"] == pytest.approx(SUPPLY) and found["output_low"] == pytest.approx(0)
    assert (found["threshold_rise"], found["threshold_fall"]) == THRESHOLDS


def test_characterisation_keeps_rise_and_fall_apart_in_both_orders():
    swapped = KNOWN | {"latch_rise": 1.2 * NS, "latch_fall": 1.7 * NS, "output_rise": 0.5 * NS,
                       "output_fall": 0.8 * NS}
    found, _ = characterise.summarise(*block_record(swapped), THRESHOLDS)
    assert found["latch_time_constant_rise"] == pytest.approx(1.2 * NS / math.log(2), rel=0.02)
    assert found["latch_time_constant_fall"] == pytest.approx(1.7 * NS / math.log(2), rel=0.02)
    assert found["output_delay_rise"] == pytest.approx(0.5 * NS, abs=0.02 * NS)
    assert found["output_delay_fall"] == pytest.approx(0.8 * NS, abs=0.02 * NS)


def test_characterisation_signs_the_pulse_against_din():
    found, _ = characterise.summarise(*block_record(inverted=True), THRESHOLDS)
    assert found["pulse_amplitude"] == pytest.approx(-0.7, rel=0.01)
    assert found["coupling_mismatch"] == pytest.approx(0.02, abs=0.002)


def test_characterisation_of_a_latch_that_never_flips_fails():
    with pytest.raises(MeasureError, match="flips the latch"):
        characterise.summarise(*block_record(flips=False), THRESHOLDS)


def test_characterisation_of_a_pulse_that_never_decays_fails():
    with pytest.raises(MeasureError, match="decay"):
        characterise.summarise(*block_record(decays=False), THRESHOLDS)


def test_characterisation_without_edges_fails():
    record, _ = block_record()
    with pytest.raises(MeasureError):
        characterise.summarise(record, [], THRESHOLDS)


def square(bits, start, rise=0.0, fall=0.0, bit=20 * NS, edge=0.1 * NS):
    """Points of a 0/1 waveform of bits from start, its rising edges moved by rise and its falling edges by fall."""
    points, level = [(0.0, 0.0)], 0
    for index, value in enumerate(list(bits) + [0]):
        if value != level:
            when = start + index * bit + (rise if value else fall)
            points += [(when, float(level)), (when + edge, float(value))]
            level = value
    return points


def waveform(points, time):
    return np.interp(time, [when for when, _ in points], [value for _, value in points])


def test_mean_delays_keep_rise_and_fall_apart_in_both_orders():
    bits = prbs.sequence(7)[:40]
    time = np.arange(0, 1100 * NS, 0.02 * NS)
    din = waveform(square(bits, 200 * NS), time)
    for rise, fall in ((3 * NS, 2 * NS), (2 * NS, 3 * NS)):
        dout = waveform(square(bits, 200 * NS, rise, fall), time)
        found = model.mean_delays(time, din, dout, 0.5, 0.5, 200 * NS, len(bits))
        assert found["rise"] == pytest.approx(rise, abs=0.02 * NS)
        assert found["fall"] == pytest.approx(fall, abs=0.02 * NS)


def test_mean_delays_without_an_answer_fail():
    bits = prbs.sequence(7)[:40]
    time = np.arange(0, 1100 * NS, 0.02 * NS)
    din = waveform(square(bits, 200 * NS), time)
    with pytest.raises(MeasureError, match="answers"):
        model.mean_delays(time, din, np.zeros_like(time), 0.5, 0.5, 200 * NS, len(bits))
    with pytest.raises(MeasureError, match="ends"):
        model.mean_delays(time[time < 900 * NS], din[time < 900 * NS], din[time < 900 * NS], 0.5, 0.5, 200 * NS,
                          len(bits))


def test_delay_error_takes_the_worse_edge_in_both_orders():
    transistors = {"rise": 2.0 * NS, "fall": 2.0 * NS}
    assert model.delay_error({"rise": 2.1 * NS, "fall": 1.76 * NS}, transistors) == pytest.approx(12)
    assert model.delay_error({"rise": 1.76 * NS, "fall": 2.1 * NS}, transistors) == pytest.approx(12)
    assert model.delay_error({"rise": 2.4 * NS, "fall": 2.0 * NS}, transistors) == pytest.approx(20)


def test_delay_error_is_in_percent_of_the_transistors():
    assert model.delay_error({"rise": 3 * NS, "fall": 3 * NS}, {"rise": 2 * NS, "fall": 2 * NS}) == pytest.approx(50)


def test_prbs15_follows_its_polynomial():
    bits = prbs.sequence(15)
    assert bits[:16] == [1] * 15 + [0]
    assert all(bits[n] == bits[n - 14] ^ bits[n - 15] for n in range(15, len(bits)))


def prbs15_record(delay=2.5 * NS, flipped=None):
    bits = prbs.sequence(15)
    sent = square(bits, 200 * NS)
    answered = list(bits)
    if flipped is not None:
        answered[flipped] ^= 1
    received = [(when + delay, value) for when, value in square(answered, 200 * NS)]
    time = np.unique(np.concatenate([[when for when, _ in sent], [when for when, _ in received],
                                     200 * NS + (np.arange(len(bits) + 3) + 0.5) * 20 * NS]))
    return time, waveform(sent, time), waveform(received, time), len(bits)


def test_prbs15_record_reads_without_errors():
    time, din, dout, count = prbs15_record()
    found = link.figures(time, din, dout, 0.5, 0.5, 200 * NS, 20 * NS, count)
    assert found["errors"] == 0 and found["edges_in"] == 16384
    assert found["median_delay"] == pytest.approx(2.5 * NS, abs=0.01 * NS)


def test_prbs15_record_counts_a_wrong_bit():
    time, din, dout, count = prbs15_record(flipped=20000)
    assert link.figures(time, din, dout, 0.5, 0.5, 200 * NS, 20 * NS, count)["errors"] >= 1


def test_ground_swing_is_a_triangle_of_one_volt_at_five_volts_per_microsecond():
    points = model.swing_points(10e-6)
    times, levels = np.array(points).T
    assert levels.max() == pytest.approx(1) and levels.min() == pytest.approx(-1)
    slopes = np.abs(np.diff(levels[1:]) / np.diff(times[1:]))
    assert np.allclose(slopes, 5e6)
    assert times[-1] >= 10e-6 and times[1] == pytest.approx(model.START)


def test_record_deck_reads_its_sources_from_files_and_sets_its_step():
    deck = model.model_deck("* record", 400 * NS, "record.raw", 1.62, 1.62, "din.txt", "ground.txt")
    assert 'filesource (file="din.txt"' in deck and 'filesource (file="ground.txt"' in deck
    assert "aground %v([vss_rx])" in deck and "vvdd_rx vdd_rx vss_rx 1.62" in deck
    assert ".tran 0.1n 4e-07 0 3e-10" in deck
    deck = model.model_deck("* run", 300 * NS, "run.raw", 1.8, 1.8, model.levels([1, 0], 1.8), [(0, 0), (1, 0)])
    assert "vdin din 0 pwl(" in deck and "vground vss_rx 0 pwl(" in deck


def test_din_levels_follow_the_bits_and_the_supply():
    points = model.levels([1, 1, 0], 1.62)
    assert points[1:5] == [(model.START, 0.0), (model.START + model.EDGE, 1.62),
                           (model.START + 2 * model.BIT, 1.62), (model.START + 2 * model.BIT + model.EDGE, 0.0)]


def test_points_file_round_trip(tmp_path):
    model.points_file(tmp_path / "din.txt", [(0.0, 0.0), (2e-7, 1.62)])
    assert (tmp_path / "din.txt").read_text() == "0 0\n2e-07 1.62\n"


def test_card_holds_every_parameter():
    parameters = {name: 1.0 for name, _, _ in model.PARAMETERS}
    text = model.card(parameters, "tt")
    assert all(f"+ {name}=1" in text for name in parameters)
    assert text.splitlines()[1].startswith("* Generated by")


def write_raw(path, names, rows, points=None, cut=0):
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points if points is not None else len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_raw_reads_known_values(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(din)", "dout_rx"], [[0, 0, 1.8], [1e-9, 1.8, 0.9], [2e-9, 0, 0]])
    found = raw.read(tmp_path / "run.raw", ["v(din)", "dout_rx"])
    assert list(found["time"]) == [0, 1e-9, 2e-9]
    assert list(found["v(din)"]) == [0, 1.8, 0] and list(found["dout_rx"]) == [1.8, 0.9, 0]


def test_raw_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        raw.read(tmp_path / "none.raw", [])
    rows = [[0, 0], [1e-9, 1]]
    write_raw(tmp_path / "cut.raw", ["time", "v(din)"], rows, cut=8)
    with pytest.raises(MeasureError, match="bytes"):
        raw.read(tmp_path / "cut.raw", ["v(din)"])
    write_raw(tmp_path / "name.raw", ["time", "v(din)"], rows)
    with pytest.raises(MeasureError, match="no vector"):
        raw.read(tmp_path / "name.raw", ["dout_rx"])
    write_raw(tmp_path / "nan.raw", ["time", "v(din)"], [[0, 0], [1e-9, np.nan]])
    with pytest.raises(MeasureError, match="finite"):
        raw.read(tmp_path / "nan.raw", ["v(din)"])
    (tmp_path / "text.raw").write_text("Title: * test\nNo. Variables: 2\n")
    with pytest.raises(MeasureError, match="binary"):
        raw.read(tmp_path / "text.raw", ["v(din)"])
