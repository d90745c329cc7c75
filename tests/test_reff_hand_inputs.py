# ----------------------------------------------------------------------------
# test_reff_hand_inputs.py : R_eff hand comparison sizes and sweep edges
# ----------------------------------------------------------------------------
import pytest

from atvorn.char.hand import HandError
from atvorn.spice import SimulationError, extracted
from atvorn.study import reff_hand

VDD = 3.3

INVERTER = """.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w={wn}u l={l_nmos}u
X1 Y A VDD VDD sg13_hv_pmos ad=0.2142p pd=1.94u as=0.2142p ps=1.94u w={wp}u l={l_pmos}u
Cw2 A Y 6.6287e-16
.ends INV_X1
"""

CHOICE = {"wn": 0.3, "wp": 0.63, "l_nmos": 0.45, "l_pmos": 0.4}


def drawn(tmp_path, sizes):
    path = tmp_path / "INV_X1.spice"
    path.write_text(INVERTER.format(**sizes))
    return extracted.netlist(path, "INV_X1")


# ---- sizes against the netlist ---------------------------------------------
# 0.45 and 0.4 um round to the same nm under a scale a little off 1000, so
# each size is also tried at 0.6 um.
@pytest.mark.parametrize("key", list(CHOICE))
def test_choice_at_600_nm_matches_the_netlist(tmp_path, key):
    choice = {**CHOICE, key: 0.6}
    reff_hand.same_sizes(drawn(tmp_path, choice), choice)


@pytest.mark.parametrize("key", list(CHOICE))
def test_choice_a_grid_step_off_the_netlist(tmp_path, key):
    choice = {**CHOICE, key: 0.6}
    with pytest.raises(HandError, match="the sizing table's choice"):
        reff_hand.same_sizes(drawn(tmp_path, {**choice, key: 0.605}),
                             choice)


# ---- DC average edges ------------------------------------------------------
def resistor(top, points=20, resistance=4400.0):
    volts = [top * (1 - step / points) for step in range(points + 1)]
    return volts, [volt / resistance for volt in volts]


@pytest.mark.parametrize("vdd, says", [(-3.3, "supply -3.3 V"),
                                       (0.0, "supply 0 V")])
def test_supply_not_positive_is_named(vdd, says):
    volts, amps = resistor(VDD)
    with pytest.raises(SimulationError, match=f"^DC sweep: {says}$"):
        reff_hand.dc_average(volts, amps, vdd)


def test_sweep_wholly_above_the_supply():
    volts = [2 * VDD - 0.1 * step for step in range(10)]
    amps = [volt / 4400.0 for volt in volts]
    assert min(volts) > VDD
    with pytest.raises(SimulationError, match="no sample at or below VDD"):
        reff_hand.dc_average(volts, amps, VDD)


def test_curved_sweep_is_cut_at_the_supply_between_its_first_samples():
    # Hand figures: the cut at 3.3 V lies 0.4 of the way from 3.5 V to
    # 3.0 V, and VDD/2 (1.65 V) 0.9 of the way from 3.0 V to 1.5 V.
    volts = [3.5, 3.0, 1.5]
    amps = [4e-4, 3.5e-4, 1.5e-4]
    cut = 4e-4 + 0.4 * (3.5e-4 - 4e-4)
    half = 3.5e-4 + 0.9 * (1.5e-4 - 3.5e-4)
    total = (0.5 * (3.3 / cut + 3.0 / 3.5e-4) * 0.3
             + 0.5 * (3.0 / 3.5e-4 + 1.65 / half) * 1.35)
    expected = total / 1.65
    assert reff_hand.dc_average(volts, amps, VDD) == \
        pytest.approx(expected, rel=1e-12)
    volts.reverse(), amps.reverse()
    assert reff_hand.dc_average(volts, amps, VDD) == \
        pytest.approx(expected, rel=1e-12)
