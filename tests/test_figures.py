from sculpin.figures import read_figures, table
from test_measure import run

LOOP_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
rise_db absent: no rising crossing in 595 to 612 MHz
gain_db = 6.18
freq_mhz = 602.75
"""


def sweep(root, runs):
    for (bench, name), text in runs.items():
        folder = root / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return root


# RUN LOGS

def test_figures_and_absent(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(LOOP_LOG + "margin_db = 8.2\nmargin_db = 7.6\nk_max = 0.48 at= 3.8e8\n")
    (folder / "post.log").write_text("oscillates = 1\n")
    figures, absent = read_figures(folder)
    assert figures == {"gain_db": [6.18], "freq_mhz": [602.75], "margin_db": [8.2, 7.6], "oscillates": [1.0]}
    assert absent == {"rise_db"}


def test_table_keeps_corner_order(tmp_path):
    root = sweep(tmp_path, {
        ("loop_full", "tt_cf_scale_0.9"): "gain_db = 8.5\nrise_db = -6.0\n",
        ("loop_full", "ss_cold_high"): "no growth: the rising crossing is above 0 dB\nrise_db = 0.5\n",
        ("loop_full", "ss_cold"): "gain_db = 9\nrise_db = -5\n",
        ("loop_econ", "ss_cold"): LOOP_LOG,
    })
    rows = table(root, ["loop_full.gain_db", "loop_full.rise_db", "loop_econ.rise_db"],
                 ["tt", "ss_cold", "ss_cold_high"])
    assert rows == [("tt_cf_scale_0.9", ["8.5", "-6", "not run"]),
                    ("ss_cold", ["9", "-5", "absent"]),
                    ("ss_cold_high", ["-", "0.5", "not run"])]


def test_command_line(tmp_path):
    root = sweep(tmp_path, {("no_resonator", "tt_full_range_1"): "oscillates = 1\n"})
    result = run("sculpin.figures", root, "no_resonator.oscillates", "no_resonator.xi_freq_mhz")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1].split() == ["tt_full_range_1", "1", "-"]
    assert run("sculpin.figures", tmp_path / "none", "loop_full.gain_db").returncode == 1
