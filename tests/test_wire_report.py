import math
import sys
from pathlib import Path

import functools

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import wire_report  # noqa: E402

# pytest.approx's default absolute tolerance of 1e-12 would pass any value in seconds
# or farads, so every comparison here is relative unless it says otherwise
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)

LIMITS = """
kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0p70v_25c"
process = "tt"
vdd = 0.70
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0, ind_scale = 1.0, wire_scale = 1.0}

[[corner]]
name = "ss_0p665v_105c"
process = "ss"
vdd = 0.665
temp = 105
params = {res_scale = 1.2, cap_scale = 1.1, ind_scale = 1.05, wire_scale = 1.0}

[[spec]]
name = "range_high"
figure = "ring.range_high_ghz"
min = 5.0
unit = "GHz"

[[spec]]
name = "range_low"
figure = "ring.range_low_ghz"
max = 3.75
unit = "GHz"
corners = ["ss_0p665v_105c"]

[[spec]]
name = "range_high_wire2"
figure = "ring.range_high_ghz"
min = 5.0
at = {wire_scale = 2}
stretch = true
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "window_lead"
figure = "window.lead_ps"
min = 36
unit = "ps"
"""


def write_config(root, config=CONFIG, limits=LIMITS):
    (root / "limits.toml").write_text(limits)
    (root / "config.toml").write_text(config)
    return wire_report.read_config("config.toml", root)


HEADER = """* {corner} wire_scale={wire}
.include /models/7nm.pm
.temp {temp}
.param vdd={vdd}
.param res_scale={res}
.param cap_scale={cap}
.param ind_scale={ind}
.param wire_scale={wire}
"""

TT = dict(corner="tt_0p70v_25c", temp=25.0, vdd=0.7, res=1.0, cap=1.0, ind=1.0)
SS = dict(corner="ss_0p665v_105c", temp=105.0, vdd=0.665, res=1.2, cap=1.1, ind=1.05)


def write_run(root, point, figures, header=None, log=None, wire=None):
    folder = root / point.folder
    run = folder / "spec" / point.bench / "point"
    run.mkdir(parents=True)
    (folder / ".signoff").write_text("")
    values = TT if point.corner == "tt_0p70v_25c" else SS
    scale = point.overrides.get("wire_scale", 1.0) if wire is None else wire
    (run / "header.spice").write_text(header if header is not None else HEADER.format(wire=scale, **values))
    (run / "command.log").write_text(figures)
    if log is None:
        pairs = ", ".join(line.replace(" ", "") for line in figures.splitlines() if "=" in line)
        log = "%s %s wire_scale=%s: %s\nrow x, met\n" % (point.bench, point.corner, scale, pairs)
    folder.with_name(folder.name + ".log").write_text(log)


def point(bench="ring", corner="tt_0p70v_25c", scale=1, root_label=None):
    label = root_label or "%s_w%d" % (wire_report.SHORT[corner], scale)
    return wire_report.Point(bench, corner, {"wire_scale": float(scale)},
                             "runs/%s_%s" % (bench, label), "wire", label)


# margins

def test_margin_below_a_floor_and_a_ceiling():
    assert wire_report.margin(5.2, low=5.0) == approx(0.2)
    assert wire_report.margin(4.6, low=5.0) == approx(-0.4)
    assert wire_report.margin(3.6, high=3.75) == approx(0.15)
    assert wire_report.margin(4.0, high=3.75) == approx(-0.25)


def test_margin_with_both_limits_takes_the_nearer_side():
    assert wire_report.margin(0.5, 0, 2) == approx(0.5)
    assert wire_report.margin(1.7, 0, 2) == approx(0.3)
    assert wire_report.margin(-1.0, 0, 2) == approx(-1.0)
    assert wire_report.margin(2.5, 0, 2) == approx(-0.5)
    assert wire_report.margin(-12.0, -10, 10) == approx(-2.0)
    assert wire_report.margin(0, 0, 0) == 0


def test_margin_without_a_limit_or_a_value_fails():
    with pytest.raises(ValueError):
        wire_report.margin(1.0)
    with pytest.raises(ValueError):
        wire_report.margin(math.nan, low=1)
    with pytest.raises(ValueError):
        wire_report.margin(None, high=1)


def test_movement_names_each_case():
    assert wire_report.movement(0.4, -0.1) == "collapses"
    assert wire_report.movement(-0.1, 0.4) == "recovers"
    assert wire_report.movement(0.4, 0.1) == "holds"
    assert wire_report.movement(-0.4, -0.1) == "missed at both"


# limits files

def test_rows_and_corners_from_the_files(tmp_path):
    corners, rows = write_config(tmp_path)
    assert list(corners) == ["tt_0p70v_25c", "ss_0p665v_105c"]
    by_name = {row.name: row for row in rows}
    assert by_name["range_low"].high == 3.75 and by_name["range_low"].low is None
    assert by_name["range_low"].corners == ["ss_0p665v_105c"]
    assert by_name["range_high"].corners == ["tt_0p70v_25c", "ss_0p665v_105c"]
    assert by_name["window_lead"].bench == "window" and by_name["window_lead"].figure == "lead_ps"
    assert [row.name for row in wire_report.report_rows(rows)] == ["range_high", "range_low", "window_lead"]


@pytest.mark.parametrize("spec", [
    '[[spec]]\nname = "x"\nfigure = "lead_ps"\nmin = 1\n',
    '[[spec]]\nname = "x"\nfigure = "window.lead_ps"\n',
    '[[spec]]\nname = "x"\nfigure = "window.lead_ps"\nmin = 1\ncorners = ["nokit_corner"]\n',
])
def test_a_garbled_row_fails(tmp_path, spec):
    with pytest.raises(ValueError):
        write_config(tmp_path, CONFIG + spec)


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    with pytest.raises(OSError):
        wire_report.read_config("config.toml", tmp_path)


def test_the_project_files_give_the_rows_and_the_plan():
    corners, rows = wire_report.read_config(wire_report.CONFIG)
    by_name = {row.name: row for row in wire_report.report_rows(rows)}
    assert by_name["jitter"].corners == ["ss_0p665v_105c"]
    assert by_name["range_low"].high == 3.75
    assert by_name["cold_lock"].low == 0 and by_name["cold_lock"].high == 2.0
    assert "band_overlap_wire2" not in by_name and "window_lead_cold" not in by_name
    points = wire_report.plan(corners, ["ring", "loop"], ["ss_0p665v_105c"], ["ff_hot_low"])
    assert [p.folder for p in points] == ["build/wire/ring_ss_w1", "build/wire/ring_ss_w2",
                                          "build/wire/loop_ss_w1", "build/wire/loop_ss_w2",
                                          "build/wire/ring_ff_hot_low"]
    assert points[4].overrides == {"temp": 105.0, "vdd": 0.665}
    line = wire_report.command(points[1], wire_report.CONFIG, corners)
    pinned = [line[i + 1] for i, word in enumerate(line) if word == "--at"]
    assert pinned == ["temp=105", "vdd=0.665", "res_scale=1.2", "cap_scale=1.1", "ind_scale=1.05", "wire_scale=2"]
    line = wire_report.command(points[4], wire_report.CONFIG, corners)
    assert "temp=105" in line and "vdd=0.665" in line and "wire_scale=1" in line


# run folders

def test_a_finished_run_gives_its_figures(tmp_path):
    corners, _ = write_config(tmp_path)
    ring = point(scale=2)
    write_run(tmp_path, ring, "range_high_ghz = 5.31\nrange_low_ghz = 3.2\n")
    result = wire_report.read_run(ring, corners, tmp_path)
    assert result.state == "ok", result.reason
    assert result.figures == {"range_high_ghz": 5.31, "range_low_ghz": 3.2}


def test_a_missing_folder_or_log_fails(tmp_path):
    corners, _ = write_config(tmp_path)
    ring = point()
    assert wire_report.read_run(ring, corners, tmp_path).state == "failed"
    write_run(tmp_path, ring, "range_high_ghz = 5.31\n")
    (tmp_path / "runs" / "ring_tt_w1.log").unlink()
    result = wire_report.read_run(ring, corners, tmp_path)
    assert result.state == "failed" and "log" in result.reason


def test_a_command_that_exited_fails(tmp_path):
    corners, _ = write_config(tmp_path)
    ring = point()
    log = "ring tt_0p70v_25c: the command of bench ring exited with 3: boom; see x\n"
    write_run(tmp_path, ring, "range_high_ghz = 5.31\n", log=log)
    result = wire_report.read_run(ring, corners, tmp_path)
    assert result.state == "failed" and "exited with 3" in result.reason


def test_a_folder_of_another_point_fails(tmp_path):
    corners, _ = write_config(tmp_path)
    ring = point(scale=2)
    write_run(tmp_path, ring, "range_high_ghz = 5.31\n", wire=1.0)
    result = wire_report.read_run(ring, corners, tmp_path)
    assert result.state == "failed" and "not 1" in result.reason

    cold = wire_report.Point("ring", "ss_0p665v_105c", {"temp": 0.0}, "runs/ring_ss_cold", "crossing", "ss_cold")
    write_run(tmp_path, cold, "range_high_ghz = 5.31\n")
    result = wire_report.read_run(cold, corners, tmp_path)
    assert result.state == "failed" and "not 1" in result.reason


def test_a_second_point_in_the_folder_is_passed_over(tmp_path):
    corners, _ = write_config(tmp_path)
    window = point(bench="window")
    write_run(tmp_path, window, "lead_ps = 62.5\n",
              log="window tt_0p70v_25c temp=0 wire_scale=1.0: lead_ps=63.6\n"
                  "window tt_0p70v_25c wire_scale=1.0: lead_ps=62.5\n")
    cold = tmp_path / window.folder / "spec" / "window" / "cold"
    cold.mkdir()
    (cold / "header.spice").write_text(HEADER.format(wire=1.0, **dict(TT, temp=0.0)))
    (cold / "command.log").write_text("lead_ps = 63.6\n")
    result = wire_report.read_run(window, corners, tmp_path)
    assert result.state == "ok" and result.figures == {"lead_ps": 62.5}

    crossing = wire_report.Point("window", "tt_0p70v_25c", {"temp": 0.0}, window.folder, "crossing", "cold")
    assert wire_report.read_run(crossing, corners, tmp_path).figures == {"lead_ps": 63.6}


def test_the_result_line_at_another_point_is_not_taken():
    own = {"temp": 25.0, "vdd": 0.7, "wire_scale": 1.0}
    log = "window tt_0p70v_25c temp=0 wire_scale=1.0: lead_ps=63.6\n"
    assert "0 result lines" in wire_report.signoff_outcome(log, "window", "tt_0p70v_25c", own, own)
    assert wire_report.signoff_outcome(log, "window", "tt_0p70v_25c", dict(own, temp=0.0), own) is None
    log += "window tt_0p70v_25c wire_scale=1.0: the command of bench window exited with 2\n"
    assert "exited with 2" in wire_report.signoff_outcome(log, "window", "tt_0p70v_25c", own, own)
    assert wire_report.signoff_outcome(log, "window", "tt_0p70v_25c", dict(own, temp=0.0), own) is None


def test_a_garbled_header_or_two_runs_fail(tmp_path):
    corners, _ = write_config(tmp_path)
    ring = point()
    write_run(tmp_path, ring, "range_high_ghz = 5.31\n", header=".temp 25\n")
    assert wire_report.read_run(ring, corners, tmp_path).state == "failed"

    other = point(corner="ss_0p665v_105c")
    write_run(tmp_path, other, "range_high_ghz = 5.31\n")
    again = tmp_path / other.folder / "spec" / "ring" / "again"
    again.mkdir()
    (again / "header.spice").write_text(HEADER.format(wire=1.0, **SS))
    result = wire_report.read_run(other, corners, tmp_path)
    assert result.state == "failed" and "2 of the folder's runs" in result.reason
    (again / "header.spice").unlink()
    assert "unreadable" in wire_report.read_run(other, corners, tmp_path).reason


def test_garbled_and_missing_figures_are_no_figure(tmp_path):
    corners, rows = write_config(tmp_path)
    by_name = {row.name: row for row in rows}
    ring = point()
    write_run(tmp_path, ring, "range_high_ghz = fast\nbench_cpu_minutes = 1.9\n")
    result = wire_report.read_run(ring, corners, tmp_path)
    assert result.state == "ok"
    value, why = wire_report.figure_of(result, by_name["range_high"])
    assert value is None and "garbled" in why
    value, why = wire_report.figure_of(result, by_name["range_low"])
    assert value is None and "not printed" in why


def test_a_shortened_result_line_is_a_finished_run():
    own = {"temp": 25.0, "wire_scale": 1.0}
    log = "ring tt_0p70v_25c: a=1, b=2 and 7 more\n"
    assert wire_report.signoff_outcome(log, "ring", "tt_0p70v_25c", own, own) is None
    log = "ring tt_0p70v_25c: a=1, b=2 and then it stopped\n"
    assert wire_report.signoff_outcome(log, "ring", "tt_0p70v_25c", own, own) is not None


def test_a_figure_printed_twice_differently_is_garbled():
    assert wire_report.command_figures("a = 1\na = 1\nb = 2\nb = 3\nc = nan\n") == {"a": 1.0, "b": None, "c": None}


# tables

def results_for(tmp_path, corners, first, second):
    results = {}
    for scale, text in ((1, first), (2, second)):
        ring = point(scale=scale)
        write_run(tmp_path, ring, text)
        results[ring.key()] = wire_report.read_run(ring, corners, tmp_path)
    return results


def test_a_collapse_is_found_and_its_move_signed(tmp_path):
    corners, rows = write_config(tmp_path)
    row = [r for r in rows if r.name == "range_high"]
    results = results_for(tmp_path, corners, "range_high_ghz = 5.2\n", "range_high_ghz = 4.9\n")
    lines, collapsed = wire_report.wire_table(row, results)
    assert [(r.name, c) for r, c in collapsed] == [("range_high", "tt_0p70v_25c")]
    cells = [c.strip() for c in lines[2].split("|")]
    assert cells[5:11] == ["5.2", "+0.2", "4.9", "-0.1", "-0.3", "collapses"]


def test_a_recovery_is_not_a_collapse(tmp_path):
    corners, rows = write_config(tmp_path)
    row = [r for r in rows if r.name == "range_high"]
    results = results_for(tmp_path, corners, "range_high_ghz = 4.9\n", "range_high_ghz = 5.2\n")
    lines, collapsed = wire_report.wire_table(row, results)
    assert collapsed == []
    assert lines[2].split("|")[9].strip() == "+0.3"
    assert "recovers" in lines[2]


def test_a_failed_run_is_shown_and_never_judged(tmp_path):
    corners, rows = write_config(tmp_path)
    row = [r for r in rows if r.name == "range_high"]
    results = results_for(tmp_path, corners, "range_high_ghz = 5.2\n", "range_high_ghz = 5.2\n")
    results["ring:tt_w2"] = wire_report.Result(point(scale=2), "failed", "no signoff run folder")
    lines, collapsed = wire_report.wire_table(row, results)
    assert "failed (no signoff run folder)" in lines[2] and "incomplete" in lines[2]
    assert "holds" not in lines[2]


def test_main_lists_runs_not_made_and_fails_on_a_failed_run(tmp_path, monkeypatch):
    write_config(tmp_path)
    monkeypatch.setattr(wire_report, "ROOT", tmp_path)
    monkeypatch.setattr(wire_report, "RUNS", "runs")
    write_run(tmp_path, point(), "range_high_ghz = 5.2\n")
    write_run(tmp_path, point(scale=2), "range_high_ghz = 5.1\n")
    args = ["--config", "config.toml", "--output", "out.md", "--no-run", "--benches", "ring",
            "--corners", "tt_0p70v_25c", "--crossings", "--reason", "ring=too costly"]
    assert wire_report.main(args) == 0
    text = (tmp_path / "out.md").read_text()
    assert "| range_high | tt | >= 5 | GHz | 5.2 | +0.2 | 5.1 | +0.1 | -0.1 | holds |" in text
    assert "runs/ring_tt_w2" in text
    assert "| window | every | window_lead | bench not selected |" in text

    (tmp_path / "runs" / "ring_tt_w2.log").write_text(
        "ring tt_0p70v_25c wire_scale=2.0: the command of bench ring exited with 1\n")
    assert wire_report.main(args) == 1
    assert "exited with 1" in (tmp_path / "out.md").read_text()

    args[args.index("tt_0p70v_25c")] = "ss_0p665v_105c"
    assert wire_report.main(args) == 0
    text = (tmp_path / "out.md").read_text()
    assert "| ring | ss_w1, ss_w2 | range_high, range_low | too costly |" in text
    assert "| range_low |" not in text


def test_a_crossing_is_judged_beside_its_base_corner(tmp_path):
    corners, rows = write_config(tmp_path)
    row = [r for r in rows if r.name == "range_high"]
    base = point(corner="ss_0p665v_105c")
    hot = wire_report.Point("ring", "ss_0p665v_105c", {"temp": 0.0}, "runs/ring_ss_cold", "crossing", "ss_cold")
    results = {}
    for each, text in ((base, "range_high_ghz = 5.2\n"), (hot, "range_high_ghz = 4.7\n")):
        header = HEADER.format(wire=1.0, **dict(SS, temp=each.overrides.get("temp", 105.0)))
        log = "ring ss_0p665v_105c%s: range_high_ghz=1\n" % (" temp=0" if each is hot else "")
        write_run(tmp_path, each, text, header=header, log=log)
        results[each.key()] = wire_report.read_run(each, corners, tmp_path)
    lines, misses = wire_report.crossing_table(row, results, ["ss_cold"])
    assert [c.strip() for c in lines[2].split("|")][5:9] == ["5.2", "4.7", "-0.3", "missed"]
    assert misses[0][2] == "4.7 GHz against >= 5, 5.2 at the base corner"

    write_run(tmp_path, point(corner="ss_0p665v_105c", scale=2), "range_high_ghz = 4.9\n")
    (tmp_path / "runs" / "ring_ss_w1.log").write_text("ring ss_0p665v_105c: stopped\n")
    results["ring:ss_w1"] = wire_report.read_run(base, corners, tmp_path)
    lines, misses = wire_report.crossing_table(row, results, ["ss_cold"])
    assert "no figure at the base corner" in misses[0][2]


def test_a_miss_shared_with_the_base_corner_is_marked():
    row = wire_report.Row("range_high", "ring", "range_high_ghz", low=5.0, unit="GHz",
                          corners=["ss_0p665v_105c"])
    base = wire_report.Result(point(corner="ss_0p665v_105c"), "ok", figures={"range_high_ghz": 4.8})
    cold = wire_report.Result(wire_report.Point("ring", "ss_0p665v_105c", {"temp": 0.0}, "runs/x", "crossing",
                                                "ss_cold"), "ok", figures={"range_high_ghz": 4.7})
    lines, misses = wire_report.crossing_table([row], {"ring:ss_w1": base, "ring:ss_cold": cold}, ["ss_cold"])
    assert lines[2].rstrip(" |").endswith("missed, as at the base corner")
    assert misses[0][2] == "4.7 GHz against >= 5, 4.8 at the base corner"
