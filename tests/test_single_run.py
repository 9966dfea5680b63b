# ------------------------------------------------------------------------------
# test_single_run.py: figures of a one-frequency divider run
# ------------------------------------------------------------------------------

import pytest

from design.single_run import RunError, bench_runs, run_figures

NAMES = ["divides", "fout_ghz"]


def bench(tmp_path, logs):
    folder = tmp_path / "divider"
    for where, text in logs.items():
        (folder / where).mkdir(parents=True)
        (folder / where / "command.log").write_text(text)
    return folder


def test_figures_of_every_run(tmp_path):
    folder = bench(tmp_path, {"ss": "divides = 1\nfout_ghz = 3.2498\n",
                              "ss_temp_125_vdd_1.14": "vco top\ndivides = 0\nfout_ghz = 2.1\n"})
    runs = bench_runs(folder, NAMES)
    assert runs["ss"] == {"divides": 1.0, "fout_ghz": 3.2498}
    assert runs["ss_temp_125_vdd_1.14"]["divides"] == 0.0


def test_a_failed_run_fails(tmp_path):
    folder = bench(tmp_path, {"ss": "divides = 1\nfout_ghz = 3.2498\n",
                              "tt": "Traceback (most recent call last):\nSimulationError: divider_fin\n"})
    with pytest.raises(RunError, match="error"):
        bench_runs(folder, NAMES)


@pytest.mark.parametrize("text", ["divides = 1\n",
                                  "divides = 1\nfout_ghz = fast\n",
                                  "divides = 1\nfout_ghz = nan\n",
                                  "divides = 1\nfout_ghz = 3.2\nfout_ghz = 3.3\n",
                                  "divides = 1\nfout_ghz = 3.2\nTraceback (most recent call last):\n"])
def test_missing_or_garbled_figures_fail(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(RunError):
        run_figures(log, NAMES)


def test_no_run_fails(tmp_path):
    with pytest.raises(RunError):
        bench_runs(tmp_path / "divider", NAMES)
    (tmp_path / "divider").mkdir()
    with pytest.raises(RunError):
        bench_runs(tmp_path / "divider", NAMES)
    with pytest.raises(RunError):
        run_figures(tmp_path / "none.log", NAMES)
