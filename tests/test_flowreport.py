import pytest

from filament import flowreport

TIMING = """[INFO ORD-0030] Using 1 thread(s).
Warning: There are 2 input ports missing set_input_delay.
worst slack max {setup}
worst slack min {hold}
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""
RDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>M1.b</name></category></categories>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>'M1.b'</category><cell>txpll_logic</cell><values><value>box: (0,0;1,1)</value></values></item>"
DONE = "INFO | Total DRC Run time: 61.2 seconds (including execution, analysis, and reporting)\n"


def run_folder(tmp_path, drc_items=0, antenna_items=0, nets=0):
    (tmp_path / "timing_slow.log").write_text(TIMING.format(setup="1.317", hold="0.280", nets=nets))
    (tmp_path / "timing_fast.log").write_text(TIMING.format(setup="3.157", hold="0.058", nets=nets))
    for name, items in (("drc", drc_items), ("antenna", antenna_items)):
        (tmp_path / name).mkdir()
        (tmp_path / name / f"6_final_txpll_logic_{name}.lyrdb").write_text(RDB.format(items=ITEM * items))
        (tmp_path / f"{name}.log").write_text(DONE)
    return tmp_path


def test_clean_run(tmp_path):
    result = flowreport.figures(run_folder(tmp_path))
    assert result["setup_slack_slow_ns"] == 1.317
    assert result["hold_slack_fast_ns"] == 0.058
    assert result["drc_violations"] == 0
    assert result["antenna_violations"] == 0


def test_counts_add_up(tmp_path):
    result = flowreport.figures(run_folder(tmp_path, drc_items=3, antenna_items=2, nets=1))
    assert result["drc_violations"] == 3
    assert result["antenna_violations"] == 3


def test_negative_slack(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "timing_fast.log").write_text(TIMING.format(setup="3.157", hold="-0.012", nets=0))
    assert flowreport.figures(folder)["hold_slack_fast_ns"] == -0.012


def append_error(path):
    with open(path, "a") as log:
        log.write("[ERROR STA-0164] spef: unknown net\n")


# Each broken run folder must be refused, never read as a pass or a zero
BROKEN = {
    "missing corner": lambda folder: (folder / "timing_fast.log").unlink(),
    "garbled slack": lambda folder: (folder / "timing_slow.log").write_text(
        TIMING.format(setup="INF", hold="0.280", nets=0)),
    "timing error": lambda folder: append_error(folder / "timing_slow.log"),
    "unfinished deck": lambda folder: (folder / "drc.log").write_text("INFO | Running IHP-SG13G2 main checks\n"),
    "deck without results": lambda folder: (folder / "antenna" / "6_final_txpll_logic_antenna.lyrdb").unlink(),
    "missing antenna count": lambda folder: (folder / "timing_slow.log").write_text(
        "worst slack max 1.317\nworst slack min 0.280\n"),
}


@pytest.mark.parametrize("breakage", BROKEN.values(), ids=BROKEN.keys())
def test_broken_run_fails(tmp_path, breakage):
    folder = run_folder(tmp_path)
    breakage(folder)
    with pytest.raises(flowreport.FlowReportError):
        flowreport.figures(folder)


def test_main_prints_figures(tmp_path, capsys):
    assert flowreport.main(["flowreport", str(run_folder(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_slow_ns = 1.317" in printed
    assert "drc_violations = 0" in printed


def test_main_fails_on_missing_folder(tmp_path):
    assert flowreport.main(["flowreport", str(tmp_path / "none")]) == 1
