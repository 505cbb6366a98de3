import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 335.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
"""

TIMING = """Startpoint: data[5]$_SDFFE_PP0P_
                                    28.410   slack (MET)
setup_slack_ns = {setup}
hold_slack_ns = 0.316
"""


def figures(drc, log, slow, fast):
    done = subprocess.run([sys.executable, "flow/figures.py", "--drc", str(drc), "--route-log", str(log),
                           "--slow", str(slow), "--fast", str(fast)], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout


def write(path, text):
    path.write_text(text)
    return path


def logs(tmp_path, count=4, setup="28.410"):
    return (write(tmp_path / "route.log", ROUTE_LOG.format(count=count)),
            write(tmp_path / "slow.log", TIMING.format(setup=setup)),
            write(tmp_path / "fast.log", TIMING.format(setup="28.674")))


def test_report_with_four_violations(tmp_path):
    log, slow, fast = logs(tmp_path)
    code, text = figures(CASES / "route_drc.rpt", log, slow, fast)
    assert code == 0
    assert text.splitlines() == ["route_violations = 4", "setup_slack_slow_ns = 28.410", "hold_slack_slow_ns = 0.316",
                                 "setup_slack_fast_ns = 28.674", "hold_slack_fast_ns = 0.316"]


def test_clean_route_leaves_an_empty_report(tmp_path):
    log, slow, fast = logs(tmp_path, count=0)
    code, text = figures(write(tmp_path / "drc.rpt", ""), log, slow, fast)
    assert code == 0 and text.startswith("route_violations = 0\n")


def test_missing_report_fails(tmp_path):
    log, slow, fast = logs(tmp_path, count=0)
    assert figures(tmp_path / "drc.rpt", log, slow, fast)[0] != 0


def test_garbled_report_fails(tmp_path):
    log, slow, fast = logs(tmp_path)
    cut = (CASES / "route_drc.rpt").read_text().replace(" - (87.9250, 100.7000) on Layer Metal2", "", 1)
    assert figures(write(tmp_path / "drc.rpt", cut), log, slow, fast)[0] != 0
    stray = (CASES / "route_drc.rpt").read_text() + "Number of violations: 4\n"
    assert figures(write(tmp_path / "drc.rpt", stray), log, slow, fast)[0] != 0


def test_report_and_log_must_agree(tmp_path):
    log, slow, fast = logs(tmp_path, count=0)
    assert figures(CASES / "route_drc.rpt", log, slow, fast)[0] != 0


def test_unfinished_route_fails(tmp_path):
    log, slow, fast = logs(tmp_path, count=0)
    write(log, ROUTE_LOG.format(count=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    assert figures(write(tmp_path / "drc.rpt", ""), log, slow, fast)[0] != 0


def test_missing_or_untimed_slack_fails(tmp_path):
    log, slow, fast = logs(tmp_path, setup="1e+30")
    assert figures(CASES / "route_drc.rpt", log, slow, fast)[0] != 0
    write(slow, "setup_slack_ns = 28.410\n")
    assert figures(CASES / "route_drc.rpt", log, slow, fast)[0] != 0
    assert figures(CASES / "route_drc.rpt", log, slow, tmp_path / "none.log")[0] != 0
