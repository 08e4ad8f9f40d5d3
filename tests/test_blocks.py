"""Block measurement tests."""
import math

import numpy as np
import pytest

from wenmere.blocks import (MeasurementError, settled_mean, discharge_capacitance, full_ring_table, instance, internal_nodes,
                            least, least_margin, period_means, ramp_crossing, relative_sigma, ring_position,
                            settle_time, share_fit)

CELLS = """* cells
.subckt pd vdd vss ref phe php ipd vs
+ hit
Nmirror tail ipd vss vss nmos_lvt l=40n nfin=512 $ output
Nrun vs qb tail vss nmos_lvt l=20n nfin=24
Cw_qb qb vss {0.15f*cscale*wscale}
.ends pd
.subckt bias vdd vss en
Rtop vdd x {1k*rscale}
Nx x en vss vss nmos_lvt l=20n nfin=1
.ends bias
"""


def test_period_means_of_a_tone_on_an_offset():
    time = np.linspace(0, 8e-9, 4001)
    values = 3e-5 + 1e-5 * np.sin(2 * math.pi * 250e6 * time)
    means = period_means(time, values, [0.0, 4e-9], 4e-9)
    assert means == pytest.approx([3e-5, 3e-5], rel=1e-4)


def test_period_means_of_a_ramp_give_the_middle():
    time = np.linspace(0, 2, 201)
    assert period_means(time, 5 * time, [0.0, 1.0], 1.0) == pytest.approx([2.5, 7.5])


def test_period_means_refuse_a_window_outside():
    with pytest.raises(MeasurementError):
        period_means([0, 1, 2], [0, 1, 2], [1.5], 1.0)


def test_settle_time_of_an_exponential():
    # 1% of a first-order step is reached at tau ln(100)
    tau = 100e-9
    times = np.linspace(0, 1e-6, 100001)
    values = 1 - np.exp(-times / tau)
    assert settle_time(times, values, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_from_above_and_below_alike():
    times = np.arange(10.0)
    above = [2, 1.5, 1.2, 1.05, 1.009, 1.0, 1.0, 0.995, 1.0, 1.0]
    below = [0, 0.5, 0.8, 0.95, 0.991, 1.0, 1.0, 1.005, 1.0, 1.0]
    assert settle_time(times, above, 1.0, 0.01) == 4.0
    assert settle_time(times, below, 1.0, 0.01) == 4.0


def test_settle_time_refuses_a_run_that_never_settles():
    with pytest.raises(MeasurementError):
        settle_time([0, 1, 2], [0.5, 0.9, 0.95], 1.0, 0.01)
    with pytest.raises(MeasurementError):
        settle_time([0, 1], [1.0, 1.0], float("nan"), 0.01)


def test_relative_sigma_known_values():
    mean, sigma, relative = relative_sigma([1.0, 2.0, 3.0])
    assert (mean, sigma, relative) == pytest.approx((2.0, 1.0, 0.5))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_relative_sigma_refuses_garbled_input(values):
    with pytest.raises(MeasurementError):
        relative_sigma(values)


def test_ramp_crossing_finds_the_start_of_a_falling_ramp():
    time = np.linspace(0, 4e-9, 4001)
    values = np.where(time < 1e-9, 0.7, 0.7 - 0.2e9 * (time - 1e-9))
    assert ramp_crossing(time, values, 0.65, 0.5, 0.7) == pytest.approx(1e-9, abs=1e-13)


def test_ramp_crossing_on_a_rising_ramp():
    time = np.linspace(0, 1, 101)
    assert ramp_crossing(time, 2 * time, 1.5, 0.5, 1.0) == pytest.approx(0.5)


def test_ramp_crossing_refuses_too_few_samples():
    with pytest.raises(MeasurementError):
        ramp_crossing([0, 1, 2, 3], [0.7, 0.7, 0.1, 0.1], 0.6, 0.2, 0.7)


def test_discharge_capacitance_with_a_current_that_moves_with_vs():
    # dv/dt = -(a + b v)/C has an exact solution, and C must come back from it
    a, b, capacitance = 30e-6, 10e-6, 200e-15
    time = np.linspace(0, 3e-9, 30001)
    values = (0.7 + a / b) * np.exp(-b * time / capacitance) - a / b
    table_vs = np.linspace(0.05, 0.7, 14)
    table_ipd = a + b * table_vs
    found = discharge_capacitance(time, values, 0.6, 0.25, table_vs, table_ipd)
    assert found == pytest.approx(capacitance, rel=2e-3)
    assert discharge_capacitance(time, values, 0.6, 0.25, table_vs, 2 * table_ipd) == pytest.approx(
        2 * capacitance, rel=2e-3)


def test_discharge_capacitance_refuses_levels_outside_the_table():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        discharge_capacitance(time, 0.7 - 0.5e9 * time, 0.6, 0.1, [0.2, 0.7], [3e-5, 3e-5])


def test_ring_position_counts_from_the_edge_that_clocked_the_divider():
    edges = np.arange(0, 20) * 250e-12
    assert ring_position(edges, 260e-12, 1.03e-9) == (3, pytest.approx(30e-12))


def test_ring_position_refuses_an_event_before_the_divider_edge():
    edges = np.arange(0, 20) * 250e-12
    with pytest.raises(MeasurementError):
        ring_position(edges, 1.03e-9, 260e-12)


def test_share_fit_recovers_share_and_offset():
    difference = np.array([-0.2, -0.1, 0.0, 0.1, 0.25])
    share, offset = share_fit(difference, 0.667 * difference + 0.002)
    assert share == pytest.approx(0.667)
    assert offset == pytest.approx(0.002)
    share, offset = share_fit(difference, -0.667 * difference - 0.002)
    assert share == pytest.approx(-0.667)
    assert offset == pytest.approx(-0.002)


@pytest.mark.parametrize("difference", [[0.1, 0.2], [0.10, 0.11, 0.12]])
def test_share_fit_refuses_too_few_or_too_close_transfers(difference):
    with pytest.raises(MeasurementError):
        share_fit(difference, [0.5 * value for value in difference])


@pytest.mark.parametrize("values, worst", [([9.5, 11.8], 11.8), ([11.8, 9.5], 11.8), ([7.9, 10.0], 7.9),
                                           ([10.0, 7.9], 7.9), ([8.5, 12.4], 12.4), ([12.4, 8.5], 12.4)])
def test_least_margin_in_both_orders(values, worst):
    assert least_margin(values, 8.0, 12.0) == worst


def test_least_in_both_orders_and_refuses_nan():
    assert least([55.0, 52.0]) == least([52.0, 55.0]) == 52.0
    with pytest.raises(MeasurementError):
        least([55.0, float("nan")])


def test_full_ring_table_scales_the_nearest_measured_band():
    vc = [0.2, 0.4, 0.6]
    shape = [[3.6e9, 3.8e9, 4.0e9], [3.4e9, 3.8e9, 4.2e9]]
    search = [3e9 + band * 0.1e9 for band in range(16)]
    table = full_ring_table(search, {7: shape}, [8, 15], vc, 8, 0.4)
    assert len(table) == 16
    assert table[7] == shape
    scale = search[9] / 3.8e9
    assert np.array(table[9]) == pytest.approx(np.array(shape) * scale)


def test_full_ring_table_refuses_a_missing_search_gain_or_band():
    with pytest.raises(MeasurementError):
        full_ring_table([1e9] * 16, {}, [8], [0.4], 8, 0.4)
    with pytest.raises(MeasurementError):
        full_ring_table([1e9] * 16, {3: [[1e9]]}, [0], [0.4], 8, 0.4)


def test_instance_joins_ports_by_name_and_spares_hit():
    line = instance("xpd", "pd", CELLS, {"vdd": "vdd", "vss": "0", "ref": "r", "phe": "e", "php": "p",
                                         "ipd": "ipd", "vs": "vs"}, spare=("hit",))
    assert line == "xpd vdd 0 r e p ipd vs xpd_hit pd"


def test_instance_refuses_an_undriven_or_unknown_port():
    with pytest.raises(MeasurementError):
        instance("xpd", "pd", CELLS, {"vdd": "vdd"})
    with pytest.raises(MeasurementError):
        instance("xbias", "bias", CELLS, {"vdd": "vdd", "vss": "0", "en": "en", "ref": "ref"})
    with pytest.raises(MeasurementError):
        instance("xring", "ring", CELLS, {})


def test_internal_nodes_skip_ports_and_ground():
    assert internal_nodes(CELLS, "pd") == ["tail", "qb"]
    assert internal_nodes(CELLS, "bias") == ["x"]


# Settled window means

def test_settled_mean_passes_a_small_move_and_returns_the_last_window():
    assert settled_mean(33.40e-6, 33.38e-6, 0.002) == 33.40e-6
    assert settled_mean(33.38e-6, 33.40e-6, 0.002) == 33.38e-6


def test_settled_mean_refuses_a_move_either_way():
    with pytest.raises(MeasurementError, match="moved"):
        settled_mean(1.003, 1.0, 0.002)
    with pytest.raises(MeasurementError, match="moved"):
        settled_mean(1.0, 1.003, 0.002)
    with pytest.raises(MeasurementError, match="moved"):
        settled_mean(2.0, 1.0, 0.002)


@pytest.mark.parametrize("last, before", [(0.0, 1.0), (1.0, -1.0), (-1.0, -1.0), (math.nan, 1.0), (1.0, math.inf),
                                          ("1.0", 1.0), (None, 1.0)])
def test_settled_mean_refuses_a_garbled_window(last, before):
    with pytest.raises(MeasurementError):
        settled_mean(last, before, 0.002)


def test_instance_target_stops_at_parameters():
    from wenmere.blocks import instance_target
    assert instance_target("x1 a b sub w=1 l=2") == "sub"
    assert instance_target("x1 a b sub w = 1") == "sub"
    assert instance_target("x1 a b sub params: w=1") == "sub"
    assert instance_target("Xtop a b Top") == "top"
    with pytest.raises(MeasurementError):
        instance_target("xlonely")


def test_subcircuits_keeps_nested_definitions_inside_the_outer_one():
    from wenmere.blocks import subcircuits
    found, other = subcircuits(".param a=1\n.subckt outer x\n.subckt inner y\nR1 y 0 1k\n.ends inner\n"
                               "x1 x inner\n.ends outer\nxtop n outer\n")
    assert list(found) == ["outer"]
    assert found["outer"][0].lower().startswith(".subckt inner")
    assert other == [".param a=1", "xtop n outer"]
