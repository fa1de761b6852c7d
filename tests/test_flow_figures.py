import json

import pytest

import flow_figures

ROUTE = {
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__pins": 0,
}
FINAL = {
    "finish__timing__setup__ws": 197.157,
    "finish__timing__hold__ws": 0.231585,
    "finish__design__die__area": 5680.64,
    "finish__design__core__area": 4384.2,
    "finish__design__instance__count__stdcell": 253,
    "finish__design__instance__utilization": 0.542523,
}
LOG = "read_liberty -corner slow ss.lib\nread_liberty -corner fast ff.lib\n"
MARKER = "<item><category>'m1.2'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"


def database(markers):
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database><categories>"
            "<category><name>m1.2</name></category></categories>"
            f"<items>{MARKER * markers}</items></report-database>\n")


def write_run(work, route=ROUTE, final=FINAL, log=LOG, drc_count="0", markers=0):
    logs = work / "logs" / "sky130hd" / "tramp_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "tramp_ctrl" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(final))
    (logs / "6_report.log").write_text(log)
    (reports / "6_drc_count.rpt").write_text(drc_count + "\n")
    (reports / "6_drc.lyrdb").write_text(database(markers))
    return work


def test_clean_run_reads_its_figures(tmp_path, figures):
    printed = figures(flow_figures.main, write_run(tmp_path))
    assert printed["violations"] == 0
    assert printed["setup_slack_ns"] == pytest.approx(197.157)
    assert printed["hold_slack_ns"] == pytest.approx(0.231585)
    assert printed["utilisation_pct"] == pytest.approx(54.2523)


def test_violations_add_up(tmp_path, figures):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3,
                           "detailedroute__antenna__violating__pins": 2})
    printed = figures(flow_figures.main, write_run(tmp_path, route=route, drc_count="4", markers=4))
    assert printed["violations"] == 9


@pytest.mark.parametrize("case", [
    dict(final={key: value for key, value in FINAL.items() if key != "finish__timing__hold__ws"}),
    dict(final=dict(FINAL, **{"finish__timing__setup__ws": "N/A"})),
    dict(final=dict(FINAL, **{"finish__timing__setup__ws": 1e30})),
    dict(route=dict(ROUTE, **{"detailedroute__route__drc_errors": -1})),
    dict(log="read_liberty -corner slow ss.lib\n"),
    dict(drc_count="zero"),
    dict(drc_count="0", markers=2),
])
def test_unread_or_inconsistent_figure_fails(tmp_path, capsys, case):
    work = write_run(tmp_path, **case)
    assert flow_figures.main([str(work)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error:")
    assert " = " not in output


def test_missing_run_fails(tmp_path, capsys):
    assert flow_figures.main([str(tmp_path)]) == 1
    assert "no metrics" in capsys.readouterr().out


def test_garbled_metrics_fail(tmp_path, capsys):
    work = write_run(tmp_path)
    (work / "logs" / "sky130hd" / "tramp_ctrl" / "base" / "6_report.json").write_text("{\"finish__")
    assert flow_figures.main([str(work)]) == 1
    assert "not JSON" in capsys.readouterr().out
