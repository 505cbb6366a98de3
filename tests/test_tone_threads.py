from pathlib import Path

import model.__main__ as bench

TONE_DECK = Path(__file__).parent.parent / "benches" / "dsm_tone.sp"


def test_the_tone_deck_holds_the_one_thread_line_that_the_bench_sets():
    assert TONE_DECK.read_text().count("set num_threads=1") == 1


def test_two_threads_on_six_cores_or_more_and_one_below(monkeypatch):
    for cores, threads in ((8, 2), (6, 2), (5, 1), (2, 1), (1, 1)):
        monkeypatch.setattr(bench.os, "sched_getaffinity", lambda pid, cores=cores: set(range(cores)))
        assert bench.tone_threads() == threads
