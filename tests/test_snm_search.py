import pathlib

import pytest

from spice_run import models, run_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "snm.sp"
VDD = 1.2

# The search of the bench runs unchanged around a comparator cell. A and B are the drains of two equal kit
# devices over equal resistors, N1 against N2 while stored is 0 and N4 against N3 while it is 1. The bench's
# noise lowers the threshold of the device on B (or A) and raises the other's, so the cell holds while the
# noise is below half the gate difference of the pair.
COMPARATOR_CELL = """
.subckt quatro10t bl blb wl vddc vdd vss
RA vdd a 20k
RB vdd b 20k
XN1 a g1 vss vss sg13_lv_nmos w=1.00u l=0.13u
XN2 b g2 vss vss sg13_lv_nmos w=1.00u l=0.13u
XN3 b g3 vss vss sg13_lv_nmos w=1.00u l=0.13u
XN4 a g4 vss vss sg13_lv_nmos w=1.00u l=0.13u
V1 g1 vss {{(1 - stored) * {gate1} - stored * 0.5}}
V2 g2 vss {{(1 - stored) * {gate2} - stored * 0.5}}
V3 g3 vss {{stored * {gate3} - (1 - stored) * 0.5}}
V4 g4 vss {{stored * {gate4} - (1 - stored) * 0.5}}
RC c vss 1meg
RD d vss 1meg
.ends
"""

# A cell whose nodes are held by sources, so no noise flips it; the devices only carry the thresholds.
STUCK_CELL = """
.subckt quatro10t bl blb wl vddc vdd vss
RA a held_a 1
RB b held_b 1
VA held_a vss 0
VB held_b vss {vdd}
XN1 n1 vss vss vss sg13_lv_nmos w=1.00u l=0.13u
XN2 n2 vss vss vss sg13_lv_nmos w=1.00u l=0.13u
XN3 n3 vss vss vss sg13_lv_nmos w=1.00u l=0.13u
XN4 n4 vss vss vss sg13_lv_nmos w=1.00u l=0.13u
RC c vss 1meg
RD d vss 1meg
.ends
"""


def with_cell(cell):
    text = DECK.read_text()
    include = ".include ../cells/quatro10t.sp"
    assert include in text
    return text.replace(include, f".lib {models()}/models/cornerMOSlv.lib mos_tt\n.param vdd={VDD}\n{cell}")


def comparator_deck(margin0, margin1):
    """The bench with its cell replaced by a comparator that holds up to margin0 (stored 0) and margin1 (stored 1)."""
    return with_cell(COMPARATOR_CELL.format(gate1=0.6 + margin0, gate2=0.6 - margin0, gate3=0.6 + margin1,
                                            gate4=0.6 - margin1))


def run(folder, text):
    return run_deck(folder, text)


@pytest.mark.parametrize("margin0, margin1", [(0.15, 0.05), (0.05, 0.15)])
def test_margin_is_the_largest_noise_that_holds(tmp_path, margin0, margin1):
    # the bisection stops within 1 mV below the margin
    _, found = run(tmp_path, comparator_deck(margin0, margin1))
    assert 1000 * margin0 - 1.2 < found["snm_stored0_mv"] <= 1000 * margin0 + 0.2
    assert 1000 * margin1 - 1.2 < found["snm_stored1_mv"] <= 1000 * margin1 + 0.2
    assert found["snm_mv"] == min(found["snm_stored0_mv"], found["snm_stored1_mv"])


def test_cell_that_never_flips_gives_no_figure(tmp_path):
    # the first step, at a full supply of noise, must already flip the cell
    result, found = run(tmp_path, with_cell(STUCK_CELL))
    assert "noise of a full supply leaves the cell unflipped" in result.stdout
    for name in ("snm_mv", "snm_stored0_mv", "snm_stored1_mv"):
        assert name not in found


def test_failed_transient_gives_no_figure(tmp_path):
    # .ic on a node that a source drives stops every transient
    cell = STUCK_CELL.replace("RA a held_a 1", "VS a held_a 0")
    result, found = run(tmp_path, with_cell(cell))
    assert "error: the transient at" in result.stdout
    for name in ("snm_mv", "snm_stored0_mv", "snm_stored1_mv"):
        assert name not in found
