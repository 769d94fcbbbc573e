"""Window timeout of the model bench's fit."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))

import model  # noqa: E402
from model import ModelError  # noqa: E402
from test_model import linear_periods  # noqa: E402


def window_run(timeout_ps=520.0, injected=1):
    return {"inject_ps": 350.0, "own_ps": 10000.0, "period_ps": 1250.0, "lead_ps": 300.0,
            "injected": injected, "timeout_ps": timeout_ps}


def restart_run():
    keys = ("refbuf_delay_ps", "restart_delay_ps", "inject_delay_ps", "tap_lead_ps", "ringbuf_delay_ps",
            "divider_delay_ps", "outbuf_delay_ps") + model.STRETCH_KEYS
    return {key: 100.0 for key in keys} | {"window_hold_ps": 10000.0}


def detector_run():
    return {"detector_offset_ps": 0.0, "detector_delay_ps": 100.0, "detector_sign": 1}


def test_window_figures_known_answer():
    assert model.window_figures(window_run()) == {"window_timeout_ps": pytest.approx(520.0)}


def test_fit_takes_the_timeout_from_the_window_run():
    fit = model.make_fit("tt", linear_periods(), detector_run(), restart_run(),
                         model.window_figures(window_run(timeout_ps=480.0)))
    assert fit.delays["window_timeout_ps"] == pytest.approx(480.0)


def test_fit_without_a_window_run_fails():
    with pytest.raises(ModelError, match="window"):
        model.make_fit("tt", linear_periods(), detector_run(), restart_run(), {})


def test_window_without_a_timeout_fails():
    run = window_run()
    del run["timeout_ps"]
    with pytest.raises(ModelError, match="no timeout"):
        model.window_figures(run)


def test_window_with_the_frame_not_injected_fails():
    with pytest.raises(ModelError, match="not injected"):
        model.window_figures(window_run(injected=0))


def test_window_needs_the_restart_figures(tmp_path):
    with pytest.raises(ModelError, match="frame_period_ps"):
        model.measure_window(tmp_path, None, None, 1.8, (0, 200), {"restart_delay_ps": 700.0})


@pytest.mark.parametrize("timeout_ps", [0.0, -20.0, 1250.0, 10000.0])
def test_window_held_for_a_frame_or_not_at_all_fails(timeout_ps):
    with pytest.raises(ModelError, match="held"):
        model.window_figures(window_run(timeout_ps=timeout_ps))
