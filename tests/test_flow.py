# ----------------------------------------------------------------------------
# test_flow.py : reading the OpenROAD flow's reports
# ----------------------------------------------------------------------------

import json

import pytest

from lowifpole import flow

# in the detailed router's format
ROUTE_DRC = """\
violation type: Recheck
\tsrcs: net:sen
\tbbox = (100.7000, 56.6000) - (100.9000, 57.6400) on Layer Metal3
violation type: Short
\tsrcs: net:sclk net:_05_
\tbbox = (60.1000, 40.3200) - (60.3000, 40.5200) on Layer Metal2
"""

# in KLayout's report database format
LYRDB_HEAD = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>design rules: sg13g2_minimal | layout cell: lowifpole_ctrl</description>
 <top-cell>lowifpole_ctrl</top-cell>
 <categories>
  <category>
   <name>M1.b</name>
   <description>Min. Metal1 space or notch = 0.18</description>
  </category>
 </categories>
 <cells>
  <cell>
   <name>lowifpole_ctrl</name>
  </cell>
 </cells>
"""

LYRDB_ITEM = """\
  <item>
   <tags/>
   <category>'M1.b'</category>
   <cell>lowifpole_ctrl</cell>
   <visited>false</visited>
   <multiplicity>{multiplicity}</multiplicity>
   <values>
    <value>edge-pair: (10,20;10,21)/(10.1,21;10.1,20)</value>
   </values>
  </item>
"""

SLACK_LOG = """\
Startpoint: shift[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by sclk)
            0.303   slack (MET)
setup_slack_ns = 48.5860
hold_slack_ns = 0.3027
"""


def lyrdb(*multiplicities):
    items = "".join(LYRDB_ITEM.format(multiplicity=m) for m in multiplicities)
    return LYRDB_HEAD + " <items>\n" + items + " </items>\n</report-database>\n"


def clean_tree(root):
    """Stage metrics and reports of a clean run."""
    stages = root / "logs"
    reports = root / "reports"
    stages.mkdir()
    reports.mkdir()
    metrics = {}
    for group in list(flow.VIOLATION_METRICS.values()) + [[flow.ROUTE_METRIC, flow.ANTENNA_METRIC]]:
        for stage, key in group:
            metrics.setdefault(stage, {})[key] = 0
    for stage, data in metrics.items():
        (stages / stage).write_text(json.dumps(data))
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    (reports / "6_drc.lyrdb").write_text(lyrdb())
    for corner in flow.CORNERS:
        (reports / f"slack_{corner}.log").write_text(SLACK_LOG)
    return stages, reports


# ---- Route DRC --------------------------------------------------------------

def test_route_drc_known(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(ROUTE_DRC)
    assert flow.route_drc_count(path) == 2


def test_route_drc_clean(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    assert flow.route_drc_count(path) == 0


def test_route_drc_missing(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_drc_count(tmp_path / "5_route_drc.rpt")


def test_route_drc_garbled(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("Segmentation fault (core dumped)\n")
    with pytest.raises(flow.FlowError, match="unexpected"):
        flow.route_drc_count(path)


# ---- KLayout DRC ------------------------------------------------------------

def test_drc_known(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(lyrdb(1, 3))
    assert flow.drc_count(path) == 4


def test_drc_clean(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(lyrdb())
    assert flow.drc_count(path) == 0


def test_drc_missing(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.drc_count(tmp_path / "6_drc.lyrdb")


@pytest.mark.parametrize("text", [lyrdb(1)[:300], LYRDB_HEAD + "</report-database>\n"])
def test_drc_garbled(tmp_path, text):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.drc_count(path)


# ---- Stage metrics ----------------------------------------------------------

def test_metrics_repeated_key_keeps_largest(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__antenna__violating__nets": 2,\n'
                    ' "detailedroute__antenna__violating__nets": 0}')
    data = flow.read_metrics(path)
    assert flow.metric_count(data, "detailedroute__antenna__violating__nets", "5_2_route") == 2


def test_metrics_missing_key(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__drv__max_cap": 0}')
    data = flow.read_metrics(path)
    with pytest.raises(flow.FlowError, match="no count"):
        flow.metric_count(data, "finish__timing__drv__max_slew", "6_report")


@pytest.mark.parametrize("text", ['{"finish__timing__drv__max_slew": ', "[0]"])
def test_metrics_garbled(tmp_path, text):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.read_metrics(path)


@pytest.mark.parametrize("value", ["-1", "0.5", '"0"', "true"])
def test_metrics_no_count(value):
    data = {"finish__timing__drv__max_slew": json.loads(value)}
    with pytest.raises(flow.FlowError):
        flow.metric_count(data, "finish__timing__drv__max_slew", "6_report")


# ---- Slack ------------------------------------------------------------------

def test_slack_known(tmp_path):
    path = tmp_path / "slack_slow.log"
    path.write_text(SLACK_LOG)
    assert flow.slacks(path) == {"setup": 48.586, "hold": 0.3027}


def test_slack_missing(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.slacks(tmp_path / "slack_slow.log")


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 48.5860\n",
    "setup_slack_ns = 48.5860\nhold_slack_ns = 0.3027\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 48.5860\nhold_slack_ns = fast\n",
    "setup_slack_ns = 1e+30\nhold_slack_ns = 0.3027\n",
    "setup_slack_ns = nan\nhold_slack_ns = 0.3027\n",
])
def test_slack_garbled(tmp_path, text):
    path = tmp_path / "slack_slow.log"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.slacks(path)


# ---- Whole run --------------------------------------------------------------

def test_figures_of_clean_run(tmp_path):
    stages, reports = clean_tree(tmp_path)
    result = flow.figures(stages, reports)
    assert result["violations"] == 0
    assert result["setup_slack_fast_ns"] == 48.586
    assert result["hold_slack_slow_ns"] == 0.3027


def test_figures_sum_every_violation(tmp_path):
    stages, reports = clean_tree(tmp_path)
    (reports / "5_route_drc.rpt").write_text(ROUTE_DRC)
    (stages / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": 2,
        "detailedroute__antenna__violating__nets": 1}))
    (reports / "drt_antennas.log").write_text("Net: _05_\n")
    (reports / "6_drc.lyrdb").write_text(lyrdb(1))
    result = flow.figures(stages, reports)
    assert result["violations"] == 4
    assert result["violations_antenna"] == 1


def test_route_report_and_metrics_disagree(tmp_path):
    stages, reports = clean_tree(tmp_path)
    (reports / "5_route_drc.rpt").write_text(ROUTE_DRC)
    with pytest.raises(flow.FlowError, match="route metrics"):
        flow.figures(stages, reports)


def test_antenna_report_unread(tmp_path):
    stages, reports = clean_tree(tmp_path)
    (reports / "drt_antennas.log").write_text("Net: _05_\n")
    with pytest.raises(flow.FlowError, match="drt_antennas"):
        flow.figures(stages, reports)


@pytest.mark.parametrize("name", ["6_drc.lyrdb", "drt_antennas.log", "slack_fast.log"])
def test_figures_missing_report(tmp_path, name):
    stages, reports = clean_tree(tmp_path)
    (reports / name).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(stages, reports)


def test_figures_missing_stage(tmp_path):
    stages, reports = clean_tree(tmp_path)
    (stages / "6_report.json").unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(stages, reports)
