import pytest

from frisk_tick import spice


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 0.5\n 2e-9 1.8\n")
    table = spice.read_table(path)
    assert list(table["v(clk)"]) == [0, 0.5, 1.8]


@pytest.mark.parametrize("text", ["", " time v(clk)\n", " time v(clk)\n 0 0\n 1e-9\n 2e-9 x\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt")


def test_header_must_exist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    with pytest.raises(spice.SimulationError):
        spice.header_lines()


def test_failed_deck_raises(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 0\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_deck_values_are_returned(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half_v = v(b)\nprint half_v\n.endc\n.end\n"
    assert spice.run(deck, tmp_path, "divider")["half_v"] == pytest.approx(0.75)
