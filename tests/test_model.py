"""Behavioural loop model tests"""

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fagri.measure import MeasureError
from fagri.model import Dynamics, StepFit, period_means
from fagri.spice import read_table


def ring_record(delay, pole, f0=4e9, step=30e6, step_time=5e-9, stop=25e-9, dt=1e-12, duty=0.0):
    """A ring waveform whose frequency follows a vctrl step through the given dynamics."""
    t = np.arange(0, stop, dt)
    phase = f0 * t + step * Dynamics(delay, pole).integral(t - step_time)
    return t, np.sin(2 * np.pi * phase + 0.3) + duty


# control path dynamics


def test_step_response_of_the_pade_delay_and_pole():
    dynamics = Dynamics(1e-9, 2e-9)
    a, tau = 0.5e-9, 2e-9
    t = np.array([0.5e-9, 1e-9, 3e-9, 10e-9])
    expected = 1 + 2 * a / (tau - a) * np.exp(-t / a) - (tau + a) / (tau - a) * np.exp(-t / tau)
    assert dynamics.step(t) == pytest.approx(expected, rel=1e-12)
    assert dynamics.step(np.array([-1e-9, 0.0])) == pytest.approx([0.0, 0.0])
    assert dynamics.step(0.2e-9) < 0


def test_step_response_is_continuous_through_equal_time_constants():
    t = np.linspace(0.1e-9, 8e-9, 20)
    equal = Dynamics(1e-9, 0.5e-9)
    near = Dynamics(1e-9, 0.5e-9 * (1 + 1e-5))
    assert equal.step(t) == pytest.approx(near.step(t), abs=1e-4)
    assert equal.integral(t) == pytest.approx(near.integral(t), rel=1e-4)


def test_integral_matches_the_step_response():
    for delay, pole in ((1e-9, 2e-9), (2e-9, 0.0), (0.0, 1e-9), (1e-9, 0.5e-9)):
        dynamics = Dynamics(delay, pole)
        t = np.linspace(0, 12e-9, 120001)
        numeric = np.concatenate(([0.0], np.cumsum(0.5 * (dynamics.step(t[1:]) + dynamics.step(t[:-1])) * np.diff(t))))
        assert dynamics.integral(t[::1000]) == pytest.approx(numeric[::1000], abs=1e-13)


def test_ac_response_carries_the_exact_delay():
    omega = 2 * np.pi * 10e6
    response = Dynamics(1.5e-9, 2e-9).response(omega)
    assert np.angle(response) == pytest.approx(-omega * 1.5e-9 - np.arctan(omega * 2e-9), rel=1e-9)
    assert abs(response) == pytest.approx(1 / np.hypot(1, omega * 2e-9), rel=1e-9)


def test_negative_dynamics_fail():
    with pytest.raises(MeasureError):
        Dynamics(-1e-9, 1e-9)


# fit of one vctrl step


def test_period_means_of_a_steady_ring():
    t = np.arange(0, 5e-9, 1e-12)
    start, stop, means = period_means(t, np.sin(2 * np.pi * 3e9 * t + 0.2) + 0.2)
    assert means == pytest.approx(np.full(means.size, 3e9), rel=1e-5)
    assert np.all(np.diff(start) > 0)


@pytest.mark.parametrize("delay, pole", [(1e-9, 2e-9), (0.8e-9, 1.5e-9), (0.3e-9, 3e-9)])
def test_fit_recovers_delay_and_pole(delay, pole):
    fit = StepFit(*ring_record(delay, pole), 5e-9)
    assert fit.delay == pytest.approx(delay, rel=0.03)
    assert fit.pole == pytest.approx(pole, rel=0.03)
    assert fit.f_before == pytest.approx(4e9, rel=1e-6)
    assert fit.f_step == pytest.approx(30e6, rel=1e-3)


def test_fit_tells_swapped_delay_and_pole_apart():
    first = StepFit(*ring_record(1e-9, 2e-9), 5e-9)
    second = StepFit(*ring_record(2e-9, 1e-9), 5e-9)
    assert first.delay == pytest.approx(1e-9, rel=0.03) and first.pole == pytest.approx(2e-9, rel=0.03)
    assert second.delay == pytest.approx(2e-9, rel=0.03) and second.pole == pytest.approx(1e-9, rel=0.03)


def test_fit_of_a_falling_step_with_a_duty_error():
    t, signal = ring_record(1e-9, 2e-9, step=-30e6, duty=0.3)
    fit = StepFit(t, signal, 5e-9)
    assert fit.f_step == pytest.approx(-30e6, rel=1e-3)
    assert fit.delay == pytest.approx(1e-9, rel=0.03)


def test_fit_fails_on_a_record_that_never_settles():
    t = np.arange(0, 25e-9, 1e-12)
    ramp = np.maximum(t - 5e-9, 0)
    phase = 4e9 * t + 30e6 / 20e-9 * ramp**2 / 2
    with pytest.raises(MeasureError, match="settle"):
        StepFit(t, np.sin(2 * np.pi * phase), 5e-9)


def test_fit_fails_on_a_record_too_short_after_the_step():
    t, signal = ring_record(1e-9, 2e-9, stop=9e-9)
    with pytest.raises(MeasureError):
        StepFit(t, signal, 5e-9)


def test_fit_fails_with_too_few_periods_before_the_step():
    t, signal = ring_record(1e-9, 2e-9, step_time=1e-9, stop=21e-9)
    with pytest.raises(MeasureError, match="before the step"):
        StepFit(t, signal, 1e-9)


def test_fit_fails_when_start_up_drifts():
    t = np.arange(0, 25e-9, 1e-12)
    phase = 4e9 * t + 20e6 * 3e-9 * np.exp(-t / 3e-9) * -1 + 30e6 * Dynamics(1e-9, 2e-9).integral(t - 5e-9)
    with pytest.raises(MeasureError, match="start-up"):
        StepFit(t, np.sin(2 * np.pi * phase), 5e-9)


# the Verilog-A oscillator against the fit

ROOT = Path(__file__).resolve().parent.parent


def test_oscillator_step_gives_back_its_delay_and_pole(tmp_path):
    osdi = ROOT / "build" / "osdi" / "vco.osdi"
    assert osdi.is_file(), "build the model first (make osdi)"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    deck = tmp_path / "step.cir"
    deck.write_text(f"""* Oscillator vctrl step
vsupply vdd 0 0.7
vcontrol vctrl 0 pwl(0 0.35 4.99n 0.35 5.01n 0.355)
.model model_vco vco
nvco vctrl fb out vdd 0 model_vco fcenter=4e9 vcenter=0.35 k1=6e9 fnominal=4e9 ratio=16 undivided=1
+ control_delay=1.2n control_pole=1.8n edge_step=1p
rfb fb 0 1meg
rout out 0 1meg
.options method=trap
.tran 1p 25n 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out)
let finished = 1
print finished
.endc
.end
""")
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment["SPICE_USERINIT_DIR"] = str(tmp_path)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode == 0 and "finished = 1" in result.stdout, result.stdout[-2000:]
    data = read_table(tmp_path / "step.txt")
    fit = StepFit(data["time"], data["v(out)"] - 0.35, 5e-9)
    assert fit.delay == pytest.approx(1.2e-9, rel=0.03)
    assert fit.pole == pytest.approx(1.8e-9, rel=0.03)
    assert fit.f_step == pytest.approx(6e9 * 0.005, rel=0.01)
