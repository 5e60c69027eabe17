import dataclasses
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

import test_steps as synthetic_steps
from model import dynamic, linearity, settling, static, steps

DECODER = Path(__file__).resolve().parents[1] / "cells" / "cml_decoder.spice"
UNIT = 8e-6


def decoder_instances(cell, prefix):
    """{index: pins} of the decoder's instances of one cell named prefix + index."""
    found = {}
    for line in DECODER.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith(prefix) and fields[-1] == cell:
            found[int(fields[0][len(prefix):])] = fields[1:-1]
    return found


def decoder_paths():
    """{line: (a, b, ab, bb, buffer inputs, sel outputs)} from each clocked gate (cml_gate: a b ab
    bb ck ckb q qb) through the buffer that its outputs drive (cml_buffer: a ab y yb)."""
    gates = decoder_instances("cml_gate", "xline")
    buffers = decoder_instances("cml_buffer", "xbuffer")
    paths = {}
    for line, (a, b, ab, bb, ck, ckb, q, qb, *_) in gates.items():
        # transparent while ck is high, as the register's slave stage
        assert (ck, ckb) == ("ck", "ckb"), f"line {line}: clocked by {ck} and {ckb}"
        driven = [index for index, pins in buffers.items() if set(pins[:2]) == {q, qb}]
        assert driven == [line], f"line {line}: {q} and {qb} drive buffers {driven}"
        paths[line] = (a, b, ab, bb, {q: True, qb: False}, buffers[line][:4])
    return paths


def decoder_lines(code, paths):
    """s_k as the decoder netlist makes it: every gate gives q = a OR b, every buffer y = a, and
    sel_pk is 1 when high."""
    level = {}
    for bit in range(8):
        level[f"q{bit}"] = bool((code >> bit) & 1)
        level[f"qb{bit}"] = not level[f"q{bit}"]
    s = np.zeros(static.LINES)
    for line, (a, b, ab, bb, gate, (buffer_a, buffer_ab, y, yb)) in paths.items():
        assert level[ab] == (not level[a]) and level[bb] == (not level[b]), f"line {line}: inputs not complementary"
        high = level[a] or level[b]
        nets = {net: high == is_q for net, is_q in gate.items()}
        output = {y: nets[buffer_a], yb: nets[buffer_ab]}
        assert set(output) == {f"sel_p{line}", f"sel_n{line}"}, f"line {line} drives {y} and {yb}"
        s[line] = output[f"sel_p{line}"]
    return s


def test_lines_are_what_the_decoder_makes():
    paths = decoder_paths()
    assert sorted(paths) == list(range(static.LINES))
    for code in range(static.CODES):
        assert static.lines(code) == pytest.approx(decoder_lines(code, paths)), f"code {code}"


def test_lines_count_the_code():
    s = static.line_table()
    assert s.shape == (256, 12)
    assert s @ static.WEIGHTS == pytest.approx(np.arange(256))
    assert static.lines(0) == pytest.approx(np.zeros(12))
    assert static.lines(255) == pytest.approx(np.ones(12))
    assert np.flatnonzero(static.lines(128)).tolist() == [9, 10]
    assert np.flatnonzero(static.lines(127)).tolist() == [0, 1, 2, 3, 4, 5, 6, 7, 8, 9]


def test_state_codes():
    assert static.STATE_CODES.tolist() == [0, 1, 2, 3, 4, 8, 12, 16, 32, 48, 64, 128, 192]


def test_segment_currents_recovered_from_states():
    generator = np.random.default_rng(7)
    i_p = UNIT * static.WEIGHTS * (1 + 0.02 * generator.standard_normal(12))
    i_n = UNIT * static.WEIGHTS * (1 + 0.02 * generator.standard_normal(12))
    ip_states, in_states = static.static_output(i_p, i_n, 3e-8, 5e-8, codes=static.STATE_CODES)
    found_p, found_n, idle_p, idle_n = static.segment_currents(ip_states, in_states)
    assert found_p == pytest.approx(i_p, rel=1e-9)
    assert found_n == pytest.approx(i_n, rel=1e-9)
    assert idle_p == pytest.approx(3e-8, rel=1e-6)
    assert idle_n == pytest.approx(5e-8, rel=1e-6)


def test_ideal_segments_are_linear():
    currents = UNIT * static.WEIGHTS
    curve = static.differential(currents, currents)
    assert curve[0] == pytest.approx(-255 * UNIT)
    assert curve[255] == pytest.approx(255 * UNIT)
    assert linearity.lsb(curve) == pytest.approx(2 * UNIT)
    assert linearity.worst(linearity.dnl(curve)) < 1e-9
    assert linearity.worst(linearity.inl(curve)) < 1e-9


@pytest.mark.parametrize("segment", [0, 3, 7, 10])
def test_doubled_segment(segment):
    currents = UNIT * static.WEIGHTS
    doubled = currents.copy()
    doubled[segment] *= 2
    curve = static.differential(doubled, doubled)

    # counted in units: code n turns on n units, plus the segment's own weight once more
    weight = static.WEIGHTS[segment]
    units = np.arange(256) + weight * static.line_table()[:, segment]
    scale = 255 / (255 + weight)
    assert linearity.dnl(curve) == pytest.approx(np.diff(units) * scale - 1, abs=1e-9)
    assert linearity.inl(curve) == pytest.approx(units * scale - np.arange(256), abs=1e-9)


def test_doubled_single_unit_known_answer():
    currents = UNIT * static.WEIGHTS
    currents[0] *= 2
    curve = static.differential(currents, currents)
    dnl = linearity.dnl(curve)
    # line 0 turns on at 0 to 1 and off at 3 to 4, where the step vanishes
    assert dnl[0] == pytest.approx(2 * 255 / 256 - 1)
    assert dnl[3] == pytest.approx(-1)
    assert linearity.worst(dnl) == pytest.approx(1)
    assert linearity.worst(linearity.inl(curve)) == pytest.approx(254 / 256)


def test_half_steered_segment_moves_dnl():
    # a pair that steers 3/4 of segment 10 leaves the other quarter in both outputs
    currents = UNIT * static.WEIGHTS
    part = currents.copy()
    part[10] *= 0.5
    curve = static.differential(part, part, 0.25 * currents[10], 0.25 * currents[10])
    assert linearity.worst(linearity.dnl(curve)) > 0.5


@pytest.mark.parametrize(
    "ip_states",
    [np.ones(12), np.ones(14), np.where(np.arange(13) == 5, np.nan, 1.0), None],
    ids=["short", "long", "nan", "missing"],
)
def test_bad_states_fail(ip_states):
    with pytest.raises(static.ModelError):
        static.segment_currents(ip_states, np.ones(13))


def test_code_out_of_range_fails():
    with pytest.raises(static.ModelError):
        static.lines(256)
    with pytest.raises(static.ModelError):
        static.lines(-1)


def load_bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "model_bench.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()
CASE = Path(__file__).resolve().parent / "cases" / "model_states_tt_1v80_27C_sample_2.log"
# model_states.log and model_noise.txt of the run
# signoff sim signoff/gasket_steer.toml model --corner tt_1v80_27C --samples 0
DYNAMIC_CASE = Path(__file__).resolve().parent / "cases" / "model_tt_1v80_27C_nominal"
# The clocked run's steps.txt is written by the tests with known line delays and straight
# output ramps. Its grid is coarser than the steps tests' to keep the file small, and the
# crossings stay exact because every edge is a straight ramp.
RECORD_STEP = 10e-12


def test_bench_reads_recorded_states():
    # the figures that the bench printed for this run
    figures = bench.figures(bench.records(CASE.read_text()))
    assert figures["dnl_lsb"] == pytest.approx(0.199799, rel=1e-5)
    assert figures["inl_lsb"] == pytest.approx(0.188103, rel=1e-5)
    assert figures["lsb_ua"] == pytest.approx(15.9979, rel=1e-5)
    assert figures["segment_p9_ua"] == pytest.approx(511.683, rel=1e-5)


def test_deck_sets_every_state():
    text = bench.deck(Path("/project"), "/run/header.spice", "/run/cells.spice", 1.8)
    assert text.count("\nop\n") == 13
    assert ".include /run/cells.spice" in text
    block = text[text.index("* state 11, code 128"):text.index("* state 12")]
    assert "alter vd7 dc=1.8" in block and "alter vdb7 dc=0" in block
    assert "alter vd6 dc=0" in block and "alter vdb6 dc=1.8" in block


@pytest.mark.parametrize(
    "old, new",
    [
        ("ip_5 = ", "ip_five = "),
        ("in_12 = 5", "in_12 = nan"),
        ("in_3 = 2", "in_3 = 2.x"),
        ("plot_6 = op7", "plot_6 = op6"),
        ("plot_4 = op5", "Error: singular matrix\nplot_4 = op5"),
        ("plot_9 = op10", "op simulation(s) aborted\nplot_9 = op10"),
        ("q7_12 = 4", "q7_12 = -4"),
        ("ip_2 = ", "ip_1 = "),
    ],
    ids=["missing_state", "nan", "garbled_number", "stale_operating_point", "error_line", "aborted",
         "register_at_wrong_code", "printed_twice"],
)
def test_bench_refuses_bad_log(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises((bench.BenchError, static.ModelError)):
        bench.figures(bench.records(text.replace(old, new, 1)))


def test_bench_refuses_empty_log():
    with pytest.raises(bench.BenchError):
        bench.figures(bench.records(""))


def test_tone_codes_span_full_scale_once_a_cycle():
    codes = static.tone_codes(97, 1024)
    assert codes.min() == 0 and codes.max() == 255
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    assert np.argmax(spectrum) == 97


@pytest.mark.parametrize("cycles, samples", [(96, 1024), (0, 1024), (600, 1024), (97, 2)])
def test_tone_codes_refuse_repeating_or_aliased_tones(cycles, samples):
    with pytest.raises(static.ModelError):
        static.tone_codes(cycles, samples)


def test_dc_deck_runs_no_dynamic_analysis():
    text = bench.deck(Path("/project"), "/run/header.spice", "/run/cells.spice", 1.8)
    for analysis in ("\nac ", "\nnoise ", "\ntran "):
        assert analysis not in text


def fake_run(monkeypatch, tmp_path, log, case=None, table=synthetic_steps.BASE):
    """main() reads log in place of ngspice's output, and the decks it would run are kept, the
    clocked one as (name, text). With case, the runs leave that folder's noise file and a steps
    record whose lines take the delays of table."""
    decks = []

    def simulate(folder, text):
        decks.append(text)
        if log is None:
            raise bench.BenchError("no simulation here")
        if case is not None:
            shutil.copy(case / bench.NOISE_FILE, folder / bench.NOISE_FILE)
        return log

    def run(folder, text, root, name):
        decks.append((name, text))
        if case is not None:
            synthetic_steps.write(folder, *synthetic_steps.record(table, step=RECORD_STEP))

    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench.dac_bench, "run", run)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "/run/header.spice"),
                        ("SIGNOFF_NETLIST", "/run/cells.spice"), ("SIGNOFF_VDD", "1.62")):
        monkeypatch.setenv(name, value)
    return decks


def test_static_switch_runs_dc_states_alone(monkeypatch, tmp_path, capsys):
    decks = fake_run(monkeypatch, tmp_path, CASE.read_text(), DYNAMIC_CASE)
    assert bench.main(["--static"]) == 0
    # no clocked deck
    (text,) = decks
    assert not (tmp_path / steps.WAVEFORMS).exists()
    assert text.count("\nop\n") == 13
    for analysis in ("\nac ", "\nnoise ", "\ntran ", "acmag"):
        assert analysis not in text
    printed = capsys.readouterr().out
    assert "dnl_lsb = 0.199799\n" in printed and "inl_lsb = 0.188103\n" in printed
    assert "sfdr" not in printed and "delay" not in printed


def test_without_switch_the_deck_is_dynamic(monkeypatch, tmp_path):
    decks = fake_run(monkeypatch, tmp_path, None)
    with pytest.raises(bench.BenchError):
        bench.main([])
    (text,) = decks
    assert text.count("\nac dec 1 1e+07 1e+08\n") == 13
    assert "\nnoise " in text and "\ntran " not in text


def known_delays(table, direction):
    """KINDS by LINES delays of the synthetic record, as the bench must tabulate them."""
    # t2 never changes on a lower-bit step, and that entry takes the delay of a step of both bits
    return np.array([[synthetic_steps.expected(table, direction, "both" if kind == "lower" and line % 3 == 1 else kind,
                                               line) for line in range(static.LINES)] for kind in dynamic.KINDS])


def known_step(edge, delay):
    """The synthetic output's full-scale step at a launching edge, timed from that edge plus delay."""
    since_edge = np.linspace(0.0, synthetic_steps.PERIOD, 1001)
    start = synthetic_steps.OUTPUT_DELAY + edge * synthetic_steps.OUTPUT_STEP
    return since_edge - delay, np.clip((since_edge - start) / synthetic_steps.RAMP, 0, 1)


def known_model(saved, table):
    """The saved model with the delays and step shapes that the synthetic record was built from."""
    both = dynamic.KINDS.index("both")
    weights = np.asarray(saved.segment_p) + np.asarray(saved.segment_n)
    rise, fall = known_delays(table, "rise"), known_delays(table, "fall")
    rise_time, rise_shape = known_step(steps.FULL_RISE, dynamic.weighted_delay(rise[both], weights))
    fall_time, fall_shape = known_step(steps.FULL_FALL, dynamic.weighted_delay(fall[both], weights))
    return dataclasses.replace(saved, rise_delay=rise, fall_delay=fall, step_rise_time=rise_time, step_rise=rise_shape,
                               step_fall_time=fall_time, step_fall=fall_shape)


@pytest.mark.parametrize("table", [synthetic_steps.BASE, synthetic_steps.swapped_directions(synthetic_steps.BASE)],
                         ids=["base", "swapped_directions"])
def test_dynamic_run_takes_the_known_delays_and_steps(monkeypatch, tmp_path, capsys, table):
    log = (DYNAMIC_CASE / "model_states.log").read_text()
    decks = fake_run(monkeypatch, tmp_path, log, DYNAMIC_CASE, table)
    assert bench.main([]) == 0
    states, (name, clocked) = decks
    assert "\nac dec 1 1e+07 1e+08\n" in states and name == "steps.sp"
    assert clocked == bench.clocked_deck("/run/header.spice", "/run/cells.spice")
    printed = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}

    # the figures that the bench printed for the recorded states and noise
    recorded = {"dnl_lsb": 0.000301285, "snr_nyquist_db_estimate": 77.5502, "capacitance_p_code255_ff": 378.544}
    for key, value in recorded.items():
        assert printed[key] == pytest.approx(value, rel=1e-5), key

    # delays and skew straight from the synthetic record
    line_step = synthetic_steps.LINE_STEP
    assert printed["delay_rise_lower_line0_ns"] == pytest.approx(table[("rise", "lower")] * 1e9, abs=1e-5)
    assert printed["delay_fall_both_line11_ns"] == pytest.approx((table[("fall", "both")] + 11 * line_step) * 1e9,
                                                                 abs=1e-5)
    assert printed["line_skew_ps"] == pytest.approx(synthetic_steps.SKEW_PS, abs=0.01)

    # step shapes timed from their own edge and weighted delay, half done halfway up each ramp
    saved = dynamic.Parameters.load(tmp_path / bench.PARAMETER_FILE)
    known = known_model(saved, table)
    for direction, edge in (("rise", steps.FULL_RISE), ("fall", steps.FULL_FALL)):
        assert np.asarray(getattr(saved, f"{direction}_delay")) == pytest.approx(known_delays(table, direction),
                                                                                abs=0.5e-12)
        time, shape = (np.asarray(getattr(saved, name)) for name in (f"step_{direction}_time", f"step_{direction}"))
        assert time[0] == pytest.approx(getattr(known, f"step_{direction}_time")[0], abs=1e-15)
        middle = synthetic_steps.OUTPUT_DELAY + edge * synthetic_steps.OUTPUT_STEP + synthetic_steps.RAMP / 2 + time[0]
        assert np.interp(middle, time, shape) == pytest.approx(0.5, abs=1e-3)

    # every printed figure, the tones included, is what the known model gives
    expected = bench.dynamic_figures(known)
    for key, value in expected.items():
        assert printed[key] == pytest.approx(value, rel=1e-5, abs=1e-6), key


@pytest.mark.parametrize("damage", ["missing", "without_output", "output_inverted", "garbled"])
def test_dynamic_run_refuses_a_bad_steps_file(monkeypatch, tmp_path, damage):
    log = (DYNAMIC_CASE / "model_states.log").read_text()
    fake_run(monkeypatch, tmp_path, log, DYNAMIC_CASE)
    original = bench.dac_bench.run

    def run(folder, text, root, name):
        original(folder, text, root, name)
        path = folder / steps.WAVEFORMS
        if damage == "missing":
            path.unlink()
            return
        if damage == "garbled":
            lines = path.read_text().splitlines()
            fields = lines[len(lines) // 2].split()
            fields[7] = fields[7][:-1] + "x"
            lines[len(lines) // 2] = " ".join(fields)
            path.write_text("\n".join(lines) + "\n")
            return
        table = np.loadtxt(path)
        if damage == "without_output":
            table = table[:, :-2]
        else:
            table[:, -1] *= -1
        np.savetxt(path, table)

    monkeypatch.setattr(bench.dac_bench, "run", run)
    with pytest.raises(settling.WaveformError):
        bench.main([])
    assert not (tmp_path / bench.PARAMETER_FILE).exists()


def test_clocked_deck_is_the_steps_bench_on_the_run_netlist():
    text = bench.clocked_deck("/run/header.spice", "/run/cells.spice")
    template = bench.STEPS_TEMPLATE.read_text()
    title, _, body = template.partition("\n")
    assert text == "\n".join([title, ".include /run/header.spice", ".include /run/cells.spice", body])
    assert "vclk clk 0 pulse(" in text and "idiff" in text.split("wrdata steps.txt")[1]


@pytest.mark.parametrize("log", ["", "dnl_lsb = 0.1\n"], ids=["empty_log", "no_states"])
def test_static_switch_refuses_log_without_states(monkeypatch, tmp_path, log):
    fake_run(monkeypatch, tmp_path, log)
    with pytest.raises(bench.BenchError):
        bench.main(["--static"])


def test_static_switch_needs_the_supply(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, CASE.read_text())
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(bench.BenchError):
        bench.main(["--static"])


def test_dynamic_deck_holds_every_analysis_once():
    text = bench.deck(Path("/project"), "/run/header.spice", "/run/cells.spice", 1.62, dynamic=True)
    assert text.count("\nop\n") == 13
    assert text.count("\nac dec 1 1e+07 1e+08\n") == 13
    assert text.count("\nnoise v(outp, outn) ") == 1
    assert "\ntran " not in text
    assert "alter iproben acphase=180" in text
    # the noise state is midscale
    block = text[text.index("* noise at code 128"):]
    assert "alter vd7 dc=1.62" in block and "alter vd6 dc=0" in block


@pytest.mark.parametrize("text", ["", "noisetotal_0 = 1e-5\nnoisetotal_0 = 2e-5", "noisetotal_0 = nan",
                                  "noisetotal_0 = 1e-5x"], ids=["missing", "twice", "nan", "garbled"])
def test_bench_refuses_bad_noise_total(text):
    with pytest.raises(bench.BenchError):
        bench.scalar(bench.records(text), "noisetotal")
