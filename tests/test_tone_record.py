import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import tone_bench  # noqa: E402
import tone_record  # noqa: E402
from model import static  # noqa: E402


def test_harmonics_fold_about_half_the_rate():
    # 115 cycles in 256: H2 lands on 230, which folds to 26, and H3 on 345 - 256 = 89
    assert tone_record.harmonic_order(26, 115, 256) == 2
    assert tone_record.harmonic_order(89, 115, 256) == 3
    assert tone_record.harmonic_order(75, 25, 256) == 3
    assert tone_record.spur_name(75, 25, 256) == "H3 (bin 75)"
    assert tone_record.spur_name(1, 25, 256) == "bin 1"


def test_difference_beyond_three_db_is_marked():
    transistor = tone_record.Tone(58.0, 75)
    assert tone_record.compare(transistor, tone_record.Tone(62.5, 75)) == pytest.approx((-4.5, True))
    assert tone_record.compare(transistor, tone_record.Tone(56.0, 50))[1] is False
    lines = tone_record.table([(tone_record.Run("tt_1v80_27C", 25), transistor, tone_record.Tone(62.5, 50))])
    assert "H2 (bin 50)" in lines[3] and "-4.5" in lines[3] and "19.53" in lines[3]
    assert lines[3].split()[-1] == "yes"


def test_sequence_matches_the_operating_point_and_wraps():
    codes = static.tone_codes(25, 256)
    applied = tone_bench.sequence(codes, lead=8)
    assert applied[0] == 255
    assert list(applied[1:8]) == list(codes[-7:])
    assert list(applied[8:264]) == list(codes) and applied[-1] == codes[0]


def test_bench_refuses_a_short_run():
    with pytest.raises(tone_bench.BenchError):
        tone_bench.resample(np.linspace(0, 1e-6, 100), np.zeros(100), 40e-9, 256)


# signoff's run folders of the tone bench, as a signoff sim run names them
PLAIN = "tt_1v80_27C_cycles_25.0"
SAMPLES = ["ss_1v62_m40C_cycles_25.0_sample_1", "ss_1v62_m40C_cycles_25.0_sample_2"]
HOT = ["ss_1v62_m40C_cycles_25.0_temp_85.0_sample_1", "ss_1v62_m40C_cycles_25.0_temp_85.0_sample_2"]


def test_run_folders_are_named_as_signoff_names_them():
    assert tone_record.Run("tt_1v80_27C", 25).folder_names() == [PLAIN]
    assert tone_record.Run.parse("ss_1v62_m40C", 25, 2).folder_names() == SAMPLES
    hot = tone_record.Run.parse("ss_1v62_m40C_temp_85", 25, 2)
    assert (hot.corner, hot.temp, hot.name) == ("ss_1v62_m40C", 85.0, "ss_1v62_m40C_temp_85")
    assert hot.folder_names() == HOT
    assert hot.out("runs") == Path("runs/mismatch/ss_1v62_m40C_temp_85/25")
    assert "--at temp=85 --at cycles=25 --samples 2 -j 2" in hot.command()
    assert tone_record.Run("tt_1v80_27C", 115).out("runs") == Path("runs/tt_1v80_27C/115")


def test_model_runs_are_named_as_signoff_names_them():
    run = tone_record.Run.parse("ss_1v62_m40C", 25, 2)
    assert run.model_names() == ["ss_1v62_m40C_sample_1", "ss_1v62_m40C_sample_2"]
    assert run.model_out("runs") == Path("runs/mismatch/ss_1v62_m40C/model")
    assert run.model_command().endswith("model --corner ss_1v62_m40C --samples 2 -j 2")
    plain = tone_record.Run("tt_1v80_27C", 115)
    assert plain.model_names() == ["tt_1v80_27C"] and plain.model_out("runs") == Path("runs/tt_1v80_27C/model")
    assert plain.model_command().endswith("model --corner tt_1v80_27C --samples 0")
    hot = tone_record.Run.parse("ss_1v62_m40C_temp_85", 25, 2)
    assert hot.model_names()[0] == "ss_1v62_m40C_temp_85.0_sample_1"
    assert "--at temp=85 --samples 2" in hot.model_command()


def test_sample_table_sets_each_model_sample_beside_its_tone():
    run = tone_record.Run.parse("ff_1v98_85C", 25, 2)
    rows = [(run, 1, tone_record.Tone(58.0, 75), tone_record.Tone(62.0, 19)),
            (run, 2, tone_record.Tone(60.0, 29), tone_record.Tone(59.0, 75))]
    lines = tone_record.sample_table(rows)
    assert "Model SFDR (dBc)" in lines[1]
    assert " ".join(lines[3].split()[5:10]) == "H3 (bin 75) 62.0 bin"
    assert lines[3].split()[-2:] == ["-4.0", "yes"] and lines[4].split()[-2:] == ["+1.0", "no"]


@pytest.mark.parametrize("text", ["ss_1v62_m40C_temp_", "ss_1v62_m40C_temp_hot", "_temp_85"])
def test_garbled_run_name_fails(text):
    with pytest.raises(tone_record.RecordError):
        tone_record.Run.parse(text, 25, 2)


def make_run(out, name, sfdr, spur, record=True):
    folder = out / "spec" / "tone" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"tone_mhz = 19.5312\nsfdr_dbc = {sfdr}\nspur_bin = {spur}\n")
    if record:
        (folder / "tone_record.txt").write_text("# stands in for the record\n")
    return folder


def test_each_sample_is_found_in_seed_order(tmp_path):
    run = tone_record.Run.parse("ss_1v62_m40C_temp_85", 25, 2)
    out = run.out(tmp_path)
    second = make_run(out, HOT[1], 47.4, 75)
    first = make_run(out, HOT[0], 48.2, 19)
    assert tone_record.tone_folders(tmp_path, run) == [first, second]


@pytest.mark.parametrize("extra", [
    "ss_1v62_m40C_cycles_25.0_temp_85.0_sample_3",
    "ss_1v62_m40C_cycles_25.0_temp_85.0",
    "ss_1v62_m40C_cycles_25.0_sample_1",
])
def test_doubled_run_fails(tmp_path, extra):
    run = tone_record.Run.parse("ss_1v62_m40C_temp_85", 25, 2)
    for name in HOT + [extra]:
        make_run(run.out(tmp_path), name, 48.0, 75)
    with pytest.raises(tone_record.RecordError, match="extra"):
        tone_record.tone_folders(tmp_path, run)


@pytest.mark.parametrize("record", [True, False])
def test_missing_sample_fails(tmp_path, record):
    run = tone_record.Run.parse("ss_1v62_m40C", 25, 2)
    make_run(run.out(tmp_path), SAMPLES[0], 48.0, 75)
    if not record:
        make_run(run.out(tmp_path), SAMPLES[1], 48.0, 75, record=False)
    with pytest.raises(tone_record.RecordError, match="missing"):
        tone_record.tone_folders(tmp_path, run)


def test_missing_plain_run_fails(tmp_path):
    with pytest.raises(tone_record.RecordError, match="missing"):
        tone_record.tone_folders(tmp_path, tone_record.Run("tt_1v80_27C", 25))


def write_runs(runs, figures):
    """Plain runs at tt 25 cycles and mismatch runs at ss and ss at 85 C, 25 cycles."""
    make_run(tone_record.Run("tt_1v80_27C", 25).out(runs), PLAIN, 60.1, 75)
    for text, names in (("ss_1v62_m40C", SAMPLES), ("ss_1v62_m40C_temp_85", HOT)):
        out = tone_record.Run.parse(text, 25, 2).out(runs)
        for name, (sfdr, spur) in zip(names, figures[text]):
            make_run(out, name, sfdr, spur)


def record_rows(tmp_path, figures):
    write_runs(tmp_path / "runs", figures)
    out = tmp_path / "tone_record.rst"
    out.write_text(f"stale header\n{tone_record.KEEP}\nkept prose\n")
    tone_record.main(["--corners", "tt_1v80_27C", "--cycles", "25", "--mismatch", "ss_1v62_m40C",
                      "ss_1v62_m40C_temp_85", "--mismatch-cycles", "25", "--samples", "2",
                      "--runs", str(tmp_path / "runs"), "--out", str(out), "--transistor-only"])
    text = out.read_text()
    assert text.endswith(f"{tone_record.KEEP}\n\nkept prose\n") and "stale header" not in text
    return [line.split() for line in text.splitlines() if line.startswith("ss_1v62_m40C ")], text


@pytest.mark.parametrize("order", [1, -1])
def test_record_lists_every_sample_with_its_own_figures(tmp_path, order):
    figures = {"ss_1v62_m40C": [(50.0, 75), (49.2, 125)][::order],
               "ss_1v62_m40C_temp_85": [(48.2, 75), (47.4, 19)][::order]}
    rows, text = record_rows(tmp_path, figures)
    assert "--corner ss_1v62_m40C --at temp=85 --at cycles=25 --samples 2 -j 2" in text
    assert "The model did not run at these samples" in " ".join(text.split())
    expected = [["ss_1v62_m40C", "corner's", "1", "19.53", f"{figures['ss_1v62_m40C'][0][0]:.1f}"],
                ["ss_1v62_m40C", "corner's", "2", "19.53", f"{figures['ss_1v62_m40C'][1][0]:.1f}"],
                ["ss_1v62_m40C", "85", "C", "1", "19.53", f"{figures['ss_1v62_m40C_temp_85'][0][0]:.1f}"],
                ["ss_1v62_m40C", "85", "C", "2", "19.53", f"{figures['ss_1v62_m40C_temp_85'][1][0]:.1f}"]]
    assert [row[:len(want)] for row, want in zip(rows, expected)] == expected
    spurs = [" ".join(row[len(want):]) for row, want in zip(rows, expected)]
    names = {75: "H3 (bin 75)", 125: "H5 (bin 125)", 19: "bin 19"}
    assert spurs == [names[spur] for text in figures for _, spur in figures[text]]


def test_record_fails_on_a_missing_sample(tmp_path):
    figures = {"ss_1v62_m40C": [(50.0, 75)], "ss_1v62_m40C_temp_85": [(48.2, 75), (47.4, 75)]}
    with pytest.raises(tone_record.RecordError, match="missing"):
        record_rows(tmp_path, figures)


def test_record_fails_on_a_garbled_bench_line(tmp_path):
    folder = make_run(tmp_path, PLAIN, 60.0, 75)
    (folder / "command.log").write_text("sfdr_dbc = 60.0\nspur_bin: 75\n")
    with pytest.raises(tone_record.RecordError):
        tone_record.printed_tone(folder)


def test_harmonics_are_read_at_their_folded_bins():
    cycles, samples = 115, 256
    time = np.arange(samples * tone_record.POINTS) / tone_record.POINTS
    # a spur at -60 dBc on bin 89, where H3 (bin 345) folds about fs/2
    record = np.sin(2 * np.pi * cycles * time / samples) + 1e-3 * np.sin(2 * np.pi * 89 * time / samples)
    levels = tone_record.harmonics(record, cycles, samples)
    assert levels[3] == pytest.approx(-60, abs=0.05)
    assert max(levels[2], levels[5], levels[7]) < -200
    assert tone_record.level_text(levels[2]) == "none" and tone_record.level_text(levels[3]) == "-60.0"


def test_held_codes_show_the_code_spurs_only():
    # the codes are symmetric, so their even harmonics vanish and the odd ones sit near -70 dBc
    levels = tone_record.harmonics(tone_record.held_codes(25, 256), 25, 256)
    assert levels[2] < -200
    assert all(-80 < levels[order] < -65 for order in (3, 5, 7))
