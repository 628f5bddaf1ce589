"""The intact ux_dff_tg_1 at tt must give the bench a fitted tau_slave, not the bound."""

import math
from pathlib import Path

import pytest
from plain import bench_steps

from uxsf.meta.bench import WINDOW
from uxsf.meta.slave import bound

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/ux_dff_tg_1.spice"
PS = 1e-12

# A regenerating slave of this size resolves at tens of picoseconds a neper (dfxtp_1's gave
# 67.8 ps at tt). A divergence that only creeps from 20 to 400 mV over most of the window
# is still fitted, so we hold the fit under a third of the bound as well.
CEILING_PS = 300

# the slave's part of FlopBench.measure, without the master's sweep
SLAVE = """
rise, fall = bench.balance_run()
low, high = bench.balance()
bench.pulse = (rise + fall) / 2
growth = bench.slave(low, high)
print("tau_slave_ps", growth.tau / 1e-12)
print("tau_slave_fitted", int(growth.fitted))
if growth.fitted:
    print("tau_slave_falling", int(bench.record.details["slave"]["falling"]))
print("start_v", growth.start)
print("transients", bench.session.transients)
print("simulated_ns", bench.session.simulated_ns)
print("reason", repr(growth.reason))
"""


@pytest.fixture(scope="module")
def slave(tmp_path_factory):
    assert NETLIST.is_file(), "build ux_dff_tg_1 and extract it first (make)"
    folder = tmp_path_factory.mktemp("slave_intact")
    printed = bench_steps(folder, "ux_dff_tg_1", NETLIST, SLAVE, timeout=900)
    figures = dict(line.split(maxsplit=1) for line in printed.splitlines() if line.strip())
    print(printed)
    return figures


def test_bound_is_the_window_over_ln_20():
    assert bound(WINDOW) / PS == pytest.approx(3000 / math.log(20))
    assert bound(WINDOW) / PS == pytest.approx(1001.4, abs=0.05)


@pytest.mark.ngspice
def test_intact_slave_is_fitted(slave):
    assert int(slave["tau_slave_fitted"]) == 1, slave["reason"]
    assert float(slave["tau_slave_ps"]) < bound(WINDOW) / PS


@pytest.mark.ngspice
def test_intact_slave_is_well_below_the_bound(slave):
    assert int(slave["tau_slave_fitted"]) == 1, slave["reason"]
    assert float(slave["tau_slave_ps"]) < CEILING_PS
