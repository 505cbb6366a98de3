import pytest

from measure import MeasureError
from model import extract

DECK = "* deck\n.control\ntran 0.5n 12.56u 0 2n\n.endc\n.end\n"
STOP = "doAnalyses: TRAN:  Timestep too small; time = 2.48302e-07, timestep = 2.5e-21: trouble with node \"a\"\n"


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    decks = []

    def simulate(folder, name, text, outcomes):
        decks.append(text)
        log = outcomes.pop(0)
        (folder / f"{name}.log").write_text(log)
        if log:
            raise MeasureError(f"ngspice failed on {name}")
        return log

    def install(*outcomes):
        outcomes = list(outcomes)
        monkeypatch.setattr(extract, "run", lambda folder, name, text: simulate(folder, name, text, outcomes))
    return install, decks


def test_a_stopped_transient_runs_again_at_half_the_ceiling(ngspice, tmp_path, capsys):
    install, decks = ngspice
    install(STOP, "")
    extract.run_transient(tmp_path, "transistors", DECK)
    assert [deck.splitlines()[2] for deck in decks] == ["tran 0.5n 12.56u 0 2n", "tran 0.5n 12.56u 0 1n"]
    assert (tmp_path / "transistors_stopped_1.log").read_text() == STOP
    assert "stopped on a timestep too small at 0.2483 us" in capsys.readouterr().out


def test_three_stops_fail(ngspice, tmp_path):
    install, decks = ngspice
    install(STOP, STOP, STOP)
    with pytest.raises(MeasureError):
        extract.run_transient(tmp_path, "transistors", DECK)
    assert [deck.splitlines()[2].split()[-1] for deck in decks] == ["2n", "1n", "0.5n"]


def test_another_failure_is_not_run_again(ngspice, tmp_path):
    install, decks = ngspice
    install("Error: singular matrix\n")
    with pytest.raises(MeasureError):
        extract.run_transient(tmp_path, "transistors", DECK)
    assert len(decks) == 1


def test_a_deck_without_a_ceiling_runs_once(ngspice, tmp_path):
    install, decks = ngspice
    install(STOP)
    with pytest.raises(MeasureError):
        extract.run_transient(tmp_path, "transistors", "* deck\ntran 0.5n 1u\n.end\n")
    assert len(decks) == 1
