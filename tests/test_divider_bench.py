import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from petrel import spice  # noqa: E402

PS = 1e-12
VDD = 0.7
HALF = divider.HALF


def test_legal_sequence_is_a_johnson_count():
    assert len(set(divider.LEGAL)) == 8
    for state in divider.LEGAL:
        following = divider.successor(state)
        assert following[1:] == state[:3]
        assert following[0] == 1 - state[3]
    assert len(divider.ILLEGAL) == 8
    assert not set(divider.ILLEGAL) & set(divider.LEGAL)


def test_recovery_edge_of_known_sequences():
    legal = [divider.LEGAL[(3 + k) % 8] for k in range(12)]
    assert divider.recovery_edge(legal) == 0
    assert divider.recovery_edge([(1, 0, 1, 0), (0, 1, 0, 1), (0, 0, 1, 0)] + legal) == 3
    assert divider.recovery_edge([(1, 0, 1, 0), (0, 1, 0, 1)] * 6) is None


def test_recovery_edge_rejects_legal_states_out_of_order():
    skipping = [divider.LEGAL[(2 * k) % 8] for k in range(10)]
    assert divider.recovery_edge(skipping) is None
    late = [divider.LEGAL[0], divider.LEGAL[2]] + [divider.LEGAL[(2 + k) % 8] for k in range(1, 9)]
    assert divider.recovery_edge(late) == 1


def test_initial_conditions_set_every_stage():
    text = divider.initial_conditions("xi3", (1, 0, 1, 1), "clk_i3", "clkb_i3")
    assert text.startswith(".ic ")
    assert "v(clk_i3)=0" in text and "v(clkb_i3)={vdd}" in text
    assert "v(xi3.stage0_q)={vdd}" in text and "v(xi3.stage0_high_y)=0" in text
    assert "v(xi3.stage1_q)=0" in text and "v(xi3.stage1_mux)={vdd}" in text
    assert text.count("v(xi3.stage") == 16


def ring_waves(states, edges, grid):
    """Waves of the four stages, each state settling 20 ps after its edge."""
    waves = {"time": grid}
    for stage in range(4):
        level = np.full_like(grid, VDD * states[0][stage])
        for edge, state in zip(edges, states[1:]):
            level[grid >= edge + 20 * PS] = VDD * state[stage]
        waves[f"xi0.q{stage}"] = level
    return waves


def test_states_after_edges_read_each_settled_state():
    edges = divider.FIRST_EDGE + HALF * np.arange(6)
    states = [(1, 0, 1, 0), (0, 1, 0, 1), (0, 0, 1, 0), (1, 0, 0, 1), (0, 1, 0, 0), (1, 0, 1, 0), (1, 1, 0, 1)]
    grid = np.arange(0, edges[-1] + HALF, 0.5 * PS)
    found = divider.states_after_edges(ring_waves(states, edges, grid), "xi0", edges, VDD)
    assert found == states


def test_phase_edges_of_known_ramps():
    grid = np.arange(0, 2e-9, 0.1 * PS)
    waves = {"time": grid}
    for k, phase in enumerate(divider.PHASES):
        rise = 20 * PS if k != 5 else 36 * PS
        points = [(0, 0)]
        for start in (0.3e-9, 1.1e-9):
            points += [(start, 0), (start + rise / 0.8, VDD), (start + 0.4e-9, VDD),
                       (start + 0.4e-9 + 25 * PS / 0.8, 0)]
        waves[f"r_{phase}"] = np.interp(grid, *[np.array(c) for c in zip(*points)])
    assert divider.phase_edges(waves, VDD, 0.2e-9) == pytest.approx(36 * PS, abs=0.2 * PS)


def test_phase_edges_fail_on_a_missing_or_stuck_phase():
    grid = np.arange(0, 1e-9, 1 * PS)
    waves = {"time": grid, **{f"r_{p}": np.where(grid > 0.5e-9, VDD, 0.0) for p in divider.PHASES}}
    waves["r_ph2"] = np.zeros_like(grid)
    with pytest.raises(spice.SimulationError):
        divider.phase_edges(waves, VDD, 0.1e-9)
    waves["r_ph2"] = np.where(grid > 0.5e-9, 0.6 * VDD, 0.0)
    with pytest.raises(spice.SimulationError):
        divider.phase_edges(waves, VDD, 0.1e-9)
