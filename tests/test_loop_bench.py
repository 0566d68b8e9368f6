# Loop bench tests

import math
import shutil
from pathlib import Path

import pytest

from tagref import loop_bench

CASES = Path(__file__).parent / "cases"


def recorded_bench(tmp_path, monkeypatch, log):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "probe_core.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def replay(folder, name, deck, bench):
        print(f"session {name} from {log}")
        for data in ("loop_voltage.txt", "loop_current.txt"):
            shutil.copy(CASES / data, folder / data)
        return (CASES / log).read_text()

    monkeypatch.setattr(loop_bench, "run_ngspice", replay)


def printed(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_running_core_gives_the_gain(tmp_path, monkeypatch, capsys):
    recorded_bench(tmp_path, monkeypatch, "loop_running.log")
    assert loop_bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-4)
    assert figures["core_na"] == pytest.approx(97.89)


@pytest.mark.parametrize("log, current", [("loop_low.log", "59.9"), ("loop_high.log", "160.1")])
def test_core_outside_the_window_refuses(tmp_path, monkeypatch, capsys, log, current):
    recorded_bench(tmp_path, monkeypatch, log)
    assert loop_bench.main() == 1
    out, err = capsys.readouterr()
    assert "gain_db" not in out
    assert f"carries {current} nA" in err


def test_garbled_core_current_fails(tmp_path, monkeypatch, capsys):
    recorded_bench(tmp_path, monkeypatch, "loop_garbled.log")
    assert loop_bench.main() == 1
    assert "gain_db" not in capsys.readouterr().out
