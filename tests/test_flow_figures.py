import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))

import figures  # noqa: E402


def timing_log(path, setup_ps, hold_ps, endpoints=40, unclocked=0):
    path.write_text(f"read_db ...\ntiming registers 30\ntiming unclocked {unclocked}\n"
                    f"timing endpoints {endpoints}\ntiming setup_ps {setup_ps}\n"
                    f"timing hold_ps {hold_ps}\nStartpoint: x\n")


def block(out, name, route=0, corners=((120.0, 15.0), (250.0, 4.0)), area=31.5, cells=400):
    logs = out / name / "logs" / "asap7" / name / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": route,
                                                    "detailedroute__antenna__violating__nets": 0}))
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__area": area,
                                                    "finish__design__instance__count__stdcell": cells,
                                                    "finish__design__die__area": 2 * area}))
    for corner, (setup, hold) in zip(figures.CORNERS, corners):
        timing_log(out / f"{name}_{corner}.timing", setup, hold)


def test_known_answer_in_ns(tmp_path):
    block(tmp_path, "petrel_tx", corners=((120.0, 15.0), (250.0, 4.0)))
    found = figures.block_figures(tmp_path, "petrel_tx")
    assert found["setup_wc_ns"] == pytest.approx(0.120)
    assert found["hold_bc_ns"] == pytest.approx(0.004)
    assert found["cells"] == 400


@pytest.mark.parametrize("order", [("petrel_tx", "petrel_rx"), ("petrel_rx", "petrel_tx")])
def test_worst_over_blocks_and_corners_in_either_order(tmp_path, order):
    block(tmp_path, "petrel_tx", route=2, corners=((120.0, 15.0), (250.0, 4.0)))
    block(tmp_path, "petrel_rx", route=1, corners=((-30.0, 22.0), (310.0, 9.0)))
    blocks = {name: figures.block_figures(tmp_path, name) for name in order}
    total = figures.worst(blocks)
    assert total["setup_slack_ns"] == pytest.approx(-0.030)
    assert total["hold_slack_ns"] == pytest.approx(0.004)
    assert total["route_violations"] == 3
    assert total["unclocked_registers"] == 0


def test_worst_corner_in_either_order(tmp_path):
    block(tmp_path, "petrel_tx", corners=((120.0, -5.0), (80.0, 7.0)))
    found = figures.worst({"petrel_tx": figures.block_figures(tmp_path, "petrel_tx")})
    assert found["setup_slack_ns"] == pytest.approx(0.080)
    assert found["hold_slack_ns"] == pytest.approx(-0.005)


def test_missing_timing_fails(tmp_path):
    block(tmp_path, "petrel_tx")
    (tmp_path / "petrel_tx_BC.timing").unlink()
    with pytest.raises(figures.FlowError):
        figures.block_figures(tmp_path, "petrel_tx")


HEAD = "timing registers 30\ntiming unclocked 0\n"


@pytest.mark.parametrize("text", [HEAD + "timing endpoints 40\ntiming setup_ps 12.0\n",
                                  HEAD + "timing endpoints 40\ntiming setup_ps abc\ntiming hold_ps 3\n",
                                  HEAD + "timing endpoints 0\ntiming setup_ps 12.0\ntiming hold_ps 3\n",
                                  "timing endpoints 40\ntiming setup_ps 12.0\ntiming hold_ps 3\n"])
def test_garbled_timing_fails(tmp_path, text):
    path = tmp_path / "t.timing"
    path.write_text(text)
    with pytest.raises(figures.FlowError):
        figures.read_timing(path)


def test_missing_route_metric_fails(tmp_path):
    block(tmp_path, "petrel_tx")
    route = tmp_path / "petrel_tx" / "logs" / "asap7" / "petrel_tx" / "base" / "5_2_route.json"
    route.write_text(json.dumps({"other": 1}))
    with pytest.raises(figures.FlowError):
        figures.block_figures(tmp_path, "petrel_tx")


def test_main_fails_without_a_run(tmp_path, capsys):
    assert figures.main([str(tmp_path), "petrel_tx"]) == 1


def test_unclocked_registers_are_counted(tmp_path):
    block(tmp_path, "petrel_tx")
    block(tmp_path, "petrel_rx")
    timing_log(tmp_path / "petrel_rx_BC.timing", 310.0, 9.0, unclocked=12)
    blocks = {name: figures.block_figures(tmp_path, name) for name in ("petrel_tx", "petrel_rx")}
    assert blocks["petrel_rx"]["unclocked_registers"] == 12
    assert figures.worst(blocks)["unclocked_registers"] == 12


def test_antenna_nets_count_as_violations(tmp_path):
    block(tmp_path, "petrel_tx", route=1)
    route = tmp_path / "petrel_tx" / "logs" / "asap7" / "petrel_tx" / "base" / "5_2_route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 1,
                                 "detailedroute__antenna__violating__nets": 2}))
    assert figures.block_figures(tmp_path, "petrel_tx")["route_violations"] == 3
