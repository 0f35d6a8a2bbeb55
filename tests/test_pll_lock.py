# ----------------------------------------------------------------------------
# test_pll_lock.py  known-answer tests of the pump pulse charge
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from dolac import measure

C_NODE   = 0.5e-12
C_MID    = 12.5e-12
R1       = 16e3
PERIOD   = 2e-9
STEP     = 2e-12
RIPPLE   = 10e-3      # V of 16 GHz on vctrl


# ============================================================================
# Synthetic filter
# ============================================================================

def filter_trace(charges, vctrl=0.7, vmid=0.6):
    """vctrl and vmid of the filter with each charge dropped on vctrl at one edge a period.

    The preset difference of 0.1 V relaxes through R1 the whole time, as the
    filter does after a start away from rest.
    """
    edges = PERIOD * (1 + np.arange(len(charges)))
    time = np.arange(0, edges[-1] + PERIOD, STEP)
    tau = R1 * C_NODE * C_MID / (C_NODE + C_MID)
    node, mid, k = [], [], 0
    for t in time:
        if k < len(charges) and t >= edges[k]:
            vctrl += charges[k] / C_NODE
            k += 1
        node.append(vctrl)
        mid.append(vmid)
        moved = (vctrl - vmid) * (1 - np.exp(-STEP / tau)) * C_NODE * C_MID / (C_NODE + C_MID)
        vctrl -= moved / C_NODE
        vmid += moved / C_MID
    ripple = RIPPLE * np.sin(2 * np.pi * 16e9 * time)
    return time, np.array(node) + ripple, np.array(mid), edges - STEP / 2


# ============================================================================
# Pulse charge
# ============================================================================

def test_charges_of_known_pulses_through_the_relaxing_filter():
    charges = [2e-15, -3e-15, 1e-15, -0.5e-15]
    time, vctrl, vmid, edges = filter_trace(charges)
    found = measure.pulse_charges(time, vctrl, vmid, edges, C_NODE, C_MID)
    assert found == pytest.approx(charges, abs=0.1e-15)


def test_a_swapped_node_reads_the_relaxation_as_charge():
    time, vctrl, vmid, edges = filter_trace([1e-15, 1e-15])
    found = measure.pulse_charges(time, vctrl, vmid, edges, C_MID, C_NODE)
    assert not found == pytest.approx([1e-15, 1e-15], abs=0.2e-15)


def test_doubled_capacitance_doubles_the_charge():
    time, vctrl, vmid, edges = filter_trace([2e-15])
    found = measure.pulse_charges(time, vctrl, vmid, edges, 2 * C_NODE, 2 * C_MID)
    assert found[0] == pytest.approx(4e-15, abs=0.2e-15)


@pytest.mark.parametrize("damage", ["nan", "short", "late_edge", "windows", "capacitance"])
def test_garbled_input_fails(damage):
    time, vctrl, vmid, edges = filter_trace([1e-15, -1e-15])
    before, after, c_node = (-0.8e-9, -0.2e-9), (0.7e-9, 1.3e-9), C_NODE
    if damage == "nan":
        vctrl[100] = np.nan
    elif damage == "short":
        vmid = vmid[:-5]
    elif damage == "late_edge":
        edges = np.append(edges, time[-1])
    elif damage == "windows":
        before, after = after, before
    else:
        c_node = 0.0
    with pytest.raises(ValueError):
        measure.pulse_charges(time, vctrl, vmid, edges, c_node, C_MID, before, after)


def test_input_gates_keep_the_devices_that_the_inputs_drive(tmp_path):
    from benchload import load_bench
    pll = load_bench("pll")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pwin up dn wide vdd vss\n"
                       "xi1 upn up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum\n"
                       "xi2 upn up vss vss sg13_lv_nmos w=0.15u l=0.13u\n"
                       "xi3 dnn dn vss vss sg13_lv_nmos w=0.15u l=0.13u\n"
                       "xa1 any upn vdd vdd sg13_lv_pmos w=0.5u l=0.13u\n"
                       ".ends pwin\n")
    corner = pll.spice.Corner(name="tt", process="tt", vdd=1.2, vcc=1.5, temp=27.0, seed="1",
                              header=tmp_path / "h.spice", netlist=netlist, folder=tmp_path)
    text = pll.input_gates("pwin", ("up", "dn"), corner)
    assert text.splitlines()[0] == ".subckt pwin_gates up dn vdd vss"
    assert [line.split()[0] for line in text.splitlines()[1:-1]] == ["xi1", "xi2", "xi3"]
    with pytest.raises(pll.spice.SpiceError):
        pll.input_gates("pwin", ("up", "dn", "wide"), corner)
    with pytest.raises(pll.spice.SpiceError):
        pll.input_gates("nocell", ("up",), corner)
