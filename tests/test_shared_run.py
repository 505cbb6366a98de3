import pytest

from measure import MeasureError
from model import __main__ as benches


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    runs = []

    def simulate(folder, name, text):
        runs.append(folder.name)
        if "fails" in text:
            raise MeasureError("ngspice failed")
        for record in benches.SHARED_OUTPUTS:
            (folder / record).write_text(f"{record} of {folder.name}\n")

    monkeypatch.setattr(benches.extract, "run", simulate)

    def folder(name):
        path = tmp_path / "spec" / name.split("/")[0] / name.split("/")[1]
        path.mkdir(parents=True)
        return path
    return folder, runs


def test_a_deck_runs_once_for_both_benches(signoff_run):
    folder, runs = signoff_run
    first, second = folder("dsm_dc/tt_a"), folder("model_agree/tt_a")
    benches.shared_transistors(first, "title", "deck at +0.5")
    benches.shared_transistors(second, "title", "deck at +0.5")
    assert runs == ["tt_a"]
    assert (second / "bits.txt").read_text() == "bits.txt of tt_a\n"


def test_another_deck_or_netlist_runs_again(signoff_run, tmp_path):
    folder, runs = signoff_run
    benches.shared_transistors(folder("dsm_dc/one"), "title", "deck at +0.5")
    benches.shared_transistors(folder("dsm_dc/two"), "title", "deck at -0.5")
    (tmp_path / "cells.spice").write_text("* other cells\nr1 a b 2k\n")
    benches.shared_transistors(folder("model_agree/three"), "title", "deck at +0.5")
    assert runs == ["one", "two", "three"]


def test_a_failed_run_is_not_shared(signoff_run):
    folder, runs = signoff_run
    with pytest.raises(MeasureError):
        benches.shared_transistors(folder("dsm_dc/one"), "title", "deck that fails")
    with pytest.raises(MeasureError):
        benches.shared_transistors(folder("model_agree/two"), "title", "deck that fails")
    assert runs == ["one", "two"]


DECK = "deck at +0.5\n.param dc_fs=0.5\n.param range_b=0\n.end\n"


def test_headers_that_differ_only_in_what_the_deck_sets_again_share_a_run(signoff_run, tmp_path):
    folder, runs = signoff_run
    corner = ".lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"
    (tmp_path / "header.spice").write_text(f"* run at tt, dc_fs=0.5, range_b=0\n{corner}.param range_b=0 dc_fs=0.5\n")
    benches.shared_transistors(folder("dsm_dc/tt_a"), "title", DECK)
    (tmp_path / "header.spice").write_text(f"* run at tt, dc_fs=0.5\n{corner}.param dc_fs=0.5\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench model_agree\n* cells\n")
    benches.shared_transistors(folder("model_agree/tt_a"), "title", DECK)
    assert runs == ["tt_a"]


def test_a_header_parameter_that_the_deck_leaves_alone_keeps_runs_apart(signoff_run, tmp_path):
    folder, runs = signoff_run
    deck = "deck at +0.5\n.param dc_fs=0.5\n.end\n"
    (tmp_path / "header.spice").write_text("* tt\n.lib models.lib mos_tt\n.param range_b=0 dc_fs=0.5\n")
    benches.shared_transistors(folder("dsm_dc/a"), "title", deck)
    (tmp_path / "header.spice").write_text("* tt\n.lib models.lib mos_tt\n.param range_b=1 dc_fs=0.5\n")
    benches.shared_transistors(folder("dsm_dc/b"), "title", deck)
    assert runs == ["a", "b"]


def test_a_header_of_another_corner_runs_again(signoff_run, tmp_path):
    folder, runs = signoff_run
    (tmp_path / "header.spice").write_text("* run at tt\n.lib models.lib mos_tt\n.param range_b=0 dc_fs=0.5\n")
    benches.shared_transistors(folder("dsm_dc/tt"), "title", DECK)
    (tmp_path / "header.spice").write_text("* run at ss\n.lib models.lib mos_ss\n.param dc_fs=0.5\n")
    benches.shared_transistors(folder("model_agree/ss"), "title", DECK)
    assert runs == ["tt", "ss"]
