"""Initial conditions of the gate-level sequencer, idle after its wake count."""

from pathlib import Path

import pytest

from zapthermo import initial_state

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "initial_state_flops.spice").read_text()
LIBRARY = {
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__dfstp_1": ["CLK", "D", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__dlclkp_2": ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
}
RTL = """
    localparam int WAKE = 640;
    typedef enum logic [2:0] {
        IDLE       = 3'd0,
        WAKE_COUNT = 3'd4
    } state_t;
"""


def levels(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(".ic "):
            node, level = line[len(".ic v("):].split(")=")
            found[node] = level
    return found


def test_idle_state_and_count_after_the_wake():
    found = levels(initial_state.idle_after_wake(NETLIST, RTL, LIBRARY))
    # 640 is bit 7 and bit 9; a dfrtp's latch node is the inverse of Q.
    count = [found[f"xsequencer.x_{4 + bit}_.a_1283_21#"] for bit in range(12)]
    assert count == ["{vdd}"] * 7 + ["0", "{vdd}", "0", "{vdd}", "{vdd}"]
    # state goes from WAKE_COUNT (4, bit 2 a set flop) to IDLE.
    assert found["xsequencer.x_1_.a_1283_21#"] == "{vdd}"
    assert found["xsequencer.x_3_.a_1032_413#"] == "0"


def test_other_flops_keep_their_reset_values():
    found = levels(initial_state.idle_after_wake(NETLIST, RTL, LIBRARY))
    assert found["xsequencer.x_16_.a_1032_413#"] == "{vdd}"
    assert found["xsequencer.x_17_.a_1283_21#"] == "{vdd}"
    assert len(found) == 17


def test_idle_code_from_the_rtl():
    rtl = RTL.replace("IDLE       = 3'd0", "IDLE       = 3'd3").replace("WAKE = 640", "WAKE = 1")
    found = levels(initial_state.idle_after_wake(NETLIST, rtl, LIBRARY))
    assert [found[f"xsequencer.x_{bit + 1}_.a_1283_21#"] for bit in range(2)] == ["0", "0"]
    assert found["xsequencer.x_4_.a_1283_21#"] == "0"
    assert found["xsequencer.x_5_.a_1283_21#"] == "{vdd}"


def test_missing_register_fails():
    netlist = NETLIST.replace(" count_9 ", " other_9 ")
    with pytest.raises(ValueError, match="count_9"):
        initial_state.idle_after_wake(netlist, RTL, LIBRARY)


def test_unknown_flop_type_fails():
    netlist = NETLIST.replace("busy sky130_fd_sc_hd__dfrtp_1", "busy sky130_fd_sc_hd__dfrtp_2")
    with pytest.raises(ValueError, match="dfrtp_2"):
        initial_state.idle_after_wake(netlist, RTL, LIBRARY | {"sky130_fd_sc_hd__dfrtp_2": LIBRARY["sky130_fd_sc_hd__dfrtp_1"]})


def test_rtl_without_wake_fails():
    with pytest.raises(ValueError, match="WAKE"):
        initial_state.idle_after_wake(NETLIST, RTL.replace("localparam int WAKE = 640;", ""), LIBRARY)
