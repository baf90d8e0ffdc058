# ==============================================================================
# test_flow.py        Tests of the flow script's report parsing
# ==============================================================================
import importlib.util
import pathlib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack, restart delay and power
# ------------------------------------------------------------------------------
def test_known_figures_in_ns_and_mw():
    figures = flow.parse_figures(text("figures_slow_worst.txt"))
    assert figures["setup_slack_ns"] == pytest.approx(1.5235)
    assert figures["hold_slack_ns"] == pytest.approx(0.0125)
    assert figures["restart_delay_ps"] == pytest.approx(88.4)
    assert figures["power_mw"] == pytest.approx(0.152)
    assert figures["unconstrained_endpoints"] == 0


def test_worst_corner_in_both_orders():
    slow = flow.parse_figures(text("figures_slow_worst.txt"))
    fast = flow.parse_figures(text("figures_fast_worst.txt"))
    assert (slow["setup_corner"], slow["hold_corner"]) == ("slow", "fast")
    assert (fast["setup_corner"], fast["hold_corner"]) == ("fast", "slow")
    for figures in (slow, fast):
        assert figures["setup_slack_ns"] == pytest.approx(1.5235)
        assert figures["hold_slack_ns"] == pytest.approx(0.0125)


def test_negative_slack_keeps_its_sign():
    figures = flow.parse_figures(text("figures_negative.txt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.035)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0075)
    assert figures["unconstrained_endpoints"] == 2


def test_time_unit_scales_the_slack():
    figures = flow.parse_figures(text("figures_slow_worst.txt").replace("1e-12", "1e-09"))
    assert figures["setup_slack_ns"] == pytest.approx(1523.5)
    assert figures["restart_delay_ps"] == pytest.approx(88400.0)


@pytest.mark.parametrize("name, message", [
    ("figures_missing_hold.txt", "missing: fast hold"),
    ("figures_garbled.txt", "no finite number"),
    ("figures_stray_line.txt", "unparsed line"),
    ("figures_empty.txt", "missing"),
])
def test_broken_figures_fail(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_figures(text(name))


def test_repeated_slack_fails():
    doubled = text("figures_slow_worst.txt") + "slack slow setup 900.0\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_figures(doubled)


# ------------------------------------------------------------------------------
# Router violations
# ------------------------------------------------------------------------------
def test_last_iteration_counts():
    assert flow.parse_route_violations(text("route_clean.log")) == 0
    assert flow.parse_route_violations(text("route_left.log")) == 4


@pytest.mark.parametrize("name, message", [
    ("route_no_count.log", "no violation count"),
    ("route_garbled.log", "unparsed router line"),
    ("route_unfinished.log", "not finished"),
])
def test_broken_router_log_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_route_violations(text(name))


# ------------------------------------------------------------------------------
# Source list
# ------------------------------------------------------------------------------
def test_rtl_list_over_continuation_lines():
    assert flow.parse_rtl_list(text("makefile_list.mk")) == [
        "pd_capture.sv", "pi_filter.sv", "edge_count.sv", "rhoquad_ctrl.sv"]


def test_rtl_list_of_the_project():
    names = flow.parse_rtl_list((ROOT / "Makefile").read_text())
    assert names[-1] == "rhoquad_ctrl.sv"
    assert all((ROOT / "rtl" / name).is_file() for name in names)


def test_missing_rtl_list_fails():
    with pytest.raises(flow.FlowError, match="no CTRL_RTL"):
        flow.parse_rtl_list(text("makefile_no_list.mk"))


def test_layout_plot_scales_the_routing_image(tmp_path):
    from PIL import Image

    source = tmp_path / "final_routing.webp.png"
    Image.new("RGB", (1100, 1100), (200, 20, 20)).save(source)
    target = tmp_path / "layout.png"
    flow.layout_plot(source, target, size=100)
    with Image.open(target) as picture:
        assert picture.size == (100, 100)
        assert picture.convert("RGB").getpixel((50, 50))[0] > 150


def test_missing_routing_image_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no routing image"):
        flow.layout_plot(tmp_path / "final_routing.webp.png", tmp_path / "layout.png")
