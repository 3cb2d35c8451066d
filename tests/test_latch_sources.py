import re
import subprocess

from rastel.cli import build

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def test_split_sources_decide_and_joined_sources_do_not(repository, tmp_path):
    out = tmp_path / "build"
    assert build(["diff_pair_n", "latch_pair_n", "latch_pair_p"], out, jobs=3) == []
    run = subprocess.run(
        ["bash", str(repository / "benches/checks/run_latch_sources.sh"), str(tmp_path / "run"),
         str(out / "netlist")],
        capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(run.stdout)}
    assert set(figures) == {"split_fall_ps", "split_diff_mv", "joined_diff_mv"}

    # INP above INN: OUTN falls, OUTP stays high
    assert figures["split_diff_mv"] > 1000
    assert 100 < figures["split_fall_ps"] < 2000
    # one source net leaves no input difference to amplify
    assert abs(figures["joined_diff_mv"]) < 10
