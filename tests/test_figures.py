import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import figures  # noqa: E402

RUN = ROOT / "tests/cases/figures_run"


def test_worst_corner_skips_samples():
    rows = figures.values(RUN)
    assert figures.worst_corner(rows, "rms_phase_error") == "ss_cold"


def test_worst_corner_in_either_order():
    rows = figures.values(RUN)
    assert figures.worst_corner(list(reversed(rows)), "rms_phase_error") == "ss_cold"


def test_worst_corner_of_a_missing_row_fails():
    with pytest.raises(ValueError):
        figures.worst_corner(figures.values(RUN), "peak_gain")


def test_state_table_reads_gain_and_signed_error():
    gain, error = figures.state_table(RUN / "spec/top/tt")
    assert gain[31] == pytest.approx(1.31)
    assert error[3] == pytest.approx(-0.3)
    assert error[4] == pytest.approx(0.4)


def test_state_table_with_a_state_missing_fails(tmp_path):
    lines = (RUN / "spec/top/tt/command.log").read_text().splitlines()
    (tmp_path / "command.log").write_text("\n".join(lines[:5] + lines[6:]) + "\n")
    with pytest.raises(ValueError, match="31 state rows"):
        figures.state_table(tmp_path)


def test_characteristics_take_every_corner_and_sample(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "CHARACTERISTICS", [("RMS phase error", ["rms_phase_error"], "at most 7", "x", "after")])
    figures.characteristics(figures.values(RUN), "a test run", tmp_path / "table.rst")
    lines = (tmp_path / "table.rst").read_text().splitlines()
    row = lines[lines.index("   * - RMS phase error") + 1:lines.index("   * - RMS phase error") + 4]
    assert row == ["     - 0.5", "     - 0.5", "     - 1.35"]


def test_characteristics_of_a_missing_row_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "CHARACTERISTICS", [("peak gain", ["peak_gain"], "at least -2", "x", "after")])
    with pytest.raises(ValueError, match="none of"):
        figures.characteristics(figures.values(RUN), "a test run", tmp_path / "table.rst")


BLOCKS = ROOT / "tests/cases/figures_blocks"



def test_drawn_blocks_take_the_worst_corner(tmp_path):
    figures.drawn_blocks(BLOCKS, "a test run", tmp_path / "blocks.rst")
    text = (tmp_path / "blocks.rst").read_text()
    assert "     - 2.6 (ss_hot)" in text
    assert "     - 1.2 (ss_cold)" in text
    assert "     - 5511" in text


def test_drawn_blocks_in_either_order(tmp_path):
    for block in figures.DRAWN:
        (tmp_path / block / "spec").mkdir(parents=True)
        (tmp_path / block / "report.json").write_text((BLOCKS / block / "report.json").read_text())
        lines = (BLOCKS / block / "spec/values.csv").read_text().splitlines()
        (tmp_path / block / "spec/values.csv").write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    figures.drawn_blocks(tmp_path, "a test run", tmp_path / "blocks.rst")
    assert "     - 2.6 (ss_hot)" in (tmp_path / "blocks.rst").read_text()


def test_drawn_block_run_on_its_schematic_fails(tmp_path):
    for block in figures.DRAWN:
        (tmp_path / block / "spec").mkdir(parents=True)
        (tmp_path / block / "report.json").write_text((BLOCKS / block / "report.json").read_text())
        text = (BLOCKS / block / "spec/values.csv").read_text()
        (tmp_path / block / "spec/values.csv").write_text(text.replace(",layout", ",schematic"))
    with pytest.raises(ValueError, match="not run on the extracted layout"):
        figures.drawn_blocks(tmp_path, "a test run", tmp_path / "blocks.rst")


def test_drawn_block_without_its_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.drawn_blocks(tmp_path, "a test run", tmp_path / "blocks.rst")


def test_steering_rows_list_the_product_table(tmp_path):
    from shuvm import steering

    figures.steering_rows(tmp_path / "steering.rst")
    lines = (tmp_path / "steering.rst").read_text().splitlines()
    start = lines.index("   * - 8")
    entry = steering.table()[4]
    assert lines[start + 1:start + 7] == ["     - 4", "     - 45", f"     - {entry.sign_i}", f"     - {entry.code_i}",
                                          f"     - {entry.sign_q}", f"     - {entry.code_q}"]
    odd = lines.index("   * - 9")
    assert lines[odd + 1:odd + 3] == ["     - ", "     - 50.625"]
    assert sum(line.startswith("   * - ") for line in lines) == 65


def test_fine_states_read_with_their_placement():
    gain, error, placed = figures.fine_states(RUN / "spec/top/tt")
    assert gain.size == 64 and gain[10] == pytest.approx(1.10)
    assert error[9] == pytest.approx(3.2) and error[8] == pytest.approx(0.16)
    assert not placed[9] and placed.sum() == 63
    # the 32-state table beside it is still read alone
    assert figures.state_table(RUN / "spec/top/tt")[0].size == 32


def test_fine_states_with_a_state_missing_fail(tmp_path):
    lines = (RUN / "spec/top/tt/command.log").read_text().splitlines()
    (tmp_path / "command.log").write_text("\n".join(line for line in lines if not line.startswith("   40 ")) + "\n")
    with pytest.raises(ValueError, match="63 rows"):
        figures.fine_states(tmp_path)


def test_match_table_by_frequency():
    table = figures.match_table(RUN / "spec/top/tt")
    assert table.shape == (3, 6)
    assert table[1, 0] == pytest.approx(5.8) and table[1, 1] == pytest.approx(-4.10)
    assert table[2, 5] == pytest.approx(-85.2)


@pytest.mark.parametrize("edit", [lambda text: text.replace("5.800         -4.10", "5.800         -4.1x"),
                                  lambda text: text.replace("        5.875 ", "skipped 5.875 "),
                                  lambda text: text.replace("frequency_ghz", "frequency")])
def test_garbled_or_missing_match_table_fails(tmp_path, edit):
    (tmp_path / "command.log").write_text(edit((RUN / "spec/top/tt/command.log").read_text()))
    with pytest.raises(ValueError):
        figures.match_table(tmp_path)


def test_channel_table_keeps_the_channels_apart():
    first_gain, first_error, second_gain, second_error = figures.channel_table(RUN / "spec/array/tt_sample_2")
    assert first_gain[3] == pytest.approx(1.23) and second_gain[3] == pytest.approx(1.03)
    assert second_error[1] - first_error[1] == pytest.approx(0.5)
    assert second_error[2] - first_error[2] == pytest.approx(-0.5)


def test_channel_table_with_a_state_missing_fails(tmp_path):
    lines = (RUN / "spec/array/tt_sample_1/command.log").read_text().splitlines()
    (tmp_path / "command.log").write_text("\n".join(lines[:4] + lines[5:]) + "\n")
    with pytest.raises(ValueError, match="31 rows"):
        figures.channel_table(tmp_path)


def test_worst_sample_at_one_corner_in_either_order():
    rows = figures.values(RUN)
    assert figures.worst_sample(rows, "channel_rms_phase_error", "tt") == "tt sample 2"
    assert figures.worst_sample(list(reversed(rows)), "channel_rms_phase_error", "tt") == "tt sample 2"
    with pytest.raises(ValueError):
        figures.worst_sample(rows, "channel_rms_phase_error", "ff_cold")
