"""Tests of the time-domain loop in model/loop.py."""

import numpy as np
import pytest

from pigquad import pll

loop_model = pll.load_model("loop")
LOOP = loop_model.Loop(icp=90e-6, r=9e3, c1=60e-12, c2=1.5e-12, kvco=215e6, n=16, pole_hz=110e6, delay=300e-12)


def test_settle_from_lock_stays_in_lock():
    errors = loop_model.settle(LOOP, 0.0, 0.0, 20)
    assert len(errors) == 20
    assert np.max(np.abs(errors)) < 1e-6


def test_settle_phase_step_decays():
    errors = loop_model.settle(LOOP, 30.0, 0.0, 100)
    assert errors[0] == pytest.approx(30.0, abs=1.0)
    assert abs(errors[-1]) < 0.5
    assert np.all(np.diff(errors[:3]) < 0)


def test_settle_small_steps_scale():
    one = loop_model.settle(LOOP, 1.0, 0.0, 30)
    two = loop_model.settle(LOOP, 2.0, 0.0, 30)
    assert two[:8] == pytest.approx(2 * one[:8], rel=1e-2)


def test_settle_fast_start_pulls_feedback_early():
    errors = loop_model.settle(LOOP, 0.0, 0.05, 10)
    assert errors[3] < -1.0
